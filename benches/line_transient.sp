Bulref line transient
.include benches/supply.inc
.include benches/hold_code.inc
.include circuit/bulref.spice
.param iload=0 cload=50p t_up=10u t_down=90u t_end=170u
.csparam t_up={t_up} t_down={t_down} t_end={t_end}

* VDDA steps up by line_step and back in 1 us, from the corner's supply or from 3.6 V less the step,
* whichever is lower, so that it stays within 3.0 to 3.6 V
.param line_step=0.3 vdda_low={min(vdd, 3.6 - line_step)} vdda_high={vdda_low + line_step}
.csparam vdda_low={vdda_low} vdda_high={vdda_high}
VDDA vdda_source 0 pwl(0 {vdda_low} {t_up} {vdda_low} {t_up + 1u} {vdda_high} {t_down} {vdda_high}
+ {t_down + 1u} {vdda_low})
Xsupply_vdda vdda_source vdda 0 supply_network
Iload vref 0 {iload}
Cload vref 0 {cload}

* device under test at mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/settled_op.inc

.control
save v(vref)
* steps of at most 10 ns resolve the peak and the settling time
tran 50n 170u 0 10n
echo "vdda_low = $&vdda_low"
echo "vdda_high = $&vdda_high"
.endc
.include benches/edge_figures.inc
.end
