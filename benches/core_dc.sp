Bulref core headroom over temperature
.include benches/supply.inc
.include benches/hold_code.inc
.include circuit/bulref.spice

* supplies and load
VDDA vdda_source 0 dc {vdd} ac 1
Xsupply_vdda vdda_source vdda 0 supply_network
Cload vref 0 50p

* device under test at mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/settled_op.inc

.control
* core supply rejection at the mid tap
ac lin 1 10k 10k
let core_gain = abs(v(xref.tap32))
let core_psrr_db = -20 * log10(core_gain)
echo "core_psrr_db = $&core_psrr_db"

* saturation margins from -40 to 85 C
save v(xref.tap63) v(xref.tap0) v(runit)
save @m.xref.xcore.xmn1.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xref.xcore.xmn1.msky130_fd_pr__nfet_05v0_nvt[vdsat]
save @m.xref.xcore.xmn2.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xref.xcore.xmn2.msky130_fd_pr__nfet_05v0_nvt[vdsat]
save @m.xref.xcore.xmk2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xref.xcore.xmk2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmp4.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmp4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmc3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmc3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xref.xcore.xmc4.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xref.xcore.xmc4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
dc temp -40 85 5

let native1 = @m.xref.xcore.xmn1.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xref.xcore.xmn1.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let native2 = @m.xref.xcore.xmn2.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xref.xcore.xmn2.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let native_margin_v = min(vecmin(native1), vecmin(native2))
let casc_n = @m.xref.xcore.xmk2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xref.xcore.xmk2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let main1 = @m.xref.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let main2 = @m.xref.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let main3 = @m.xref.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let main4 = @m.xref.xcore.xmp4.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmp4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let casc1 = @m.xref.xcore.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let casc3 = @m.xref.xcore.xmc3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmc3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let casc4 = @m.xref.xcore.xmc4.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xref.xcore.xmc4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mirror_margin_v = min(vecmin(casc_n), min(vecmin(main1), min(vecmin(main2), min(vecmin(main3), vecmin(main4)))))
let mirror_margin_v = min(mirror_margin_v, min(vecmin(casc1), min(vecmin(casc3), vecmin(casc4))))
let icore = (v(xref.tap63) - v(xref.tap0)) / (63 * v(runit))
let core_min_ua = vecmin(icore)
echo "native_margin_v = $&native_margin_v"
echo "mirror_margin_v = $&mirror_margin_v"
echo "core_min_ua = $&core_min_ua"
.endc
.end
