Bulref supply current by block
.include benches/supply.inc
.include benches/hold_code.inc
.include circuit/bulref.spice

* supplies, no load
VDDA vdda_source 0 dc {vdd}
Xsupply_vdda vdda_source vdda 0 supply_network
Cload vref 0 50p

* device under test at mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/settled_op.inc

.control
* buffer groups, from the source currents of their PMOS devices at VDDA
* The NMOS legs of each group are fed by these devices, and the bias stack by the core.
let total_ua = -i(VDDA) * 1e6
let first_stage_ua = (abs(@m.xref.xbuffer.xm3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])) * 1e6
let limit_leg_ua = abs(@m.xref.xbuffer.xmld.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let output_stage_ua = abs(@m.xref.xbuffer.xms.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let hold_ua = (abs(@m.xref.xbuffer.xmhc.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmh.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmdt.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmip.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmjp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xref.xbuffer.xmkp.msky130_fd_pr__pfet_g5v0d10v5[id])) * 1e6
let sink_ua = @m.xref.xbuffer.xmd.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6

* core with the buffer's bias copy, the level shifters and the rest
let core_ua_vdda = total_ua - first_stage_ua - limit_leg_ua - output_stage_ua - hold_ua
echo "total_ua = $&total_ua"
echo "core_vdda_ua = $&core_ua_vdda"
echo "first_stage_ua = $&first_stage_ua"
echo "limit_leg_ua = $&limit_leg_ua"
echo "output_stage_ua = $&output_stage_ua"
echo "sink_ua = $&sink_ua"
echo "hold_ua = $&hold_ua"
if total_ua < 10 or total_ua > 200 or output_stage_ua < 1 or sink_ua < 1
  echo "error: supply current of $&total_ua uA, output stage $&output_stage_ua uA: not an operating point of the buffer"
  quit 1
end
.endc
.end
