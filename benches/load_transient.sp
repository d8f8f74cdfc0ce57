Bulref load transient
.include benches/supply.inc
.include benches/hold_code.inc
.include circuit/bulref.spice
.param cload=50p t_up=10u t_down=50u t_end=90u
.csparam t_up={t_up} t_down={t_down} t_end={t_end}

* supplies, 0 to 100 uA at t_up and back at t_down with 100 ns edges
VDDA vdda_source 0 {vdd}
Xsupply_vdda vdda_source vdda 0 supply_network
Iload vref 0 pwl(0 0 {t_up} 0 {t_up + 100n} 100u {t_down} 100u {t_down + 100n} 0)
Cload vref 0 {cload}

* device under test at mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/settled_op.inc

.control
save v(vref)
* steps of at most 10 ns resolve the peak and the settling time
tran 50n 90u 0 10n
.endc
.include benches/edge_figures.inc
.end
