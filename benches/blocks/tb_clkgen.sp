* clkgen testbench
.include header.spice
.include ../../spice/clkgen.spice
.param pump=1.15
.csparam vd={supply}
.csparam vp={pump}

* supplies and logic inputs
Vdd vdd 0 {supply}
Vpmp vpmp 0 {pump}
Vclk clk 0 pulse(0 {supply} 0 100p 100p 9.9n 20n)
Ven en 0 pulse(0 {supply} 10n 100p 100p 1u 2u)
* DRIVE_EN rises with CLK high, falls in mid-pulse and returns with CLK high
Vde de 0 pwl(0 0 40.5n 0 40.6n {supply} 247n {supply} 247.1n 0 263n 0 263.1n {supply})

Xdut vdd vpmp 0 clk en de 0 0 clkseq afly aflyn agate agaten bfly bflyn bgate bgaten clkgen

* flying capacitor and boost loads, each through an ammeter
* The far plate of a flying capacitor moves with its clock, so a driver sees
* the drawn bottom plate (about 0.25 pF), the switch junctions and the charge
* that its stage passes (about 1.4 pF at 110 uA). 6 pF to ground stands for
* that with margin. 24 pF, the whole capacitor, leaves the slimmed drivers
* short of a full swing at slow_cold. Each gate clock drives two boost
* capacitors and their wiring, about 0.5 pF in the extracted pair.
Cseq clkseq 0 20f
Vla afly la 0
Cla la 0 6p
Vlan aflyn lan 0
Clan lan 0 6p
Vlb bfly lb 0
Clb lb 0 6p
Vlbn bflyn lbn 0
Clbn lbn 0 6p
Vga agate ga 0
Cga ga 0 0.5p
Vgan agaten gan 0
Cgan gan 0 0.5p
Vgb bgate gb 0
Cgb gb 0 0.5p
Vgbn bgaten gbn 0
Cgbn gbn 0 0.5p

.save v(clk) v(clkseq) v(afly) v(aflyn) v(agate) v(agaten) v(bfly) v(bflyn) v(bgate) v(bgaten)
.save i(vdd) i(vpmp) i(vla) i(vlan) i(vlb) i(vlbn) i(vga) i(vgan) i(vgb) i(vgbn)

.control
set num_threads=1
tran 10p 320n 0 20p

* thresholds
let p10 = 0.1*vp
let p50 = 0.5*vp
let p90 = 0.9*vp
let d10 = 0.1*vd
let d50 = 0.5*vd
let d90 = 0.9*vd

* flying clock edges, 10 to 90 percent
meas tran fly_rise trig v(afly) val=$&p10 rise=1 td=160n targ v(afly) val=$&p90 rise=1 td=160n
meas tran fly_fall trig v(afly) val=$&p90 fall=1 td=160n targ v(afly) val=$&p10 fall=1 td=160n
meas tran flyn_rise trig v(aflyn) val=$&p10 rise=1 td=160n targ v(aflyn) val=$&p90 rise=1 td=160n
meas tran gate_fall trig v(agate) val=$&d90 fall=1 td=160n targ v(agate) val=$&d10 fall=1 td=160n
meas tran gate_rise trig v(agate) val=$&d10 rise=1 td=160n targ v(agate) val=$&d90 rise=1 td=160n

* crossing of the flying pair, as a fraction of VPMP
meas tran t_cross1 when v(afly)=v(aflyn) cross=1 td=160n
meas tran t_cross2 when v(afly)=v(aflyn) cross=2 td=160n
meas tran v_cross1 find v(afly) at=t_cross1
meas tran v_cross2 find v(afly) at=t_cross2
let cross1 = v_cross1/vp
let cross2 = v_cross2/vp

* non-overlap at mid-swing and at the 90 percent points
meas tran a_fly_up50 when v(afly)=$&p50 rise=1 td=160n
meas tran a_gate_dn50 when v(agate)=$&d50 fall=1 td=160n
meas tran a_gate_up50 when v(agate)=$&d50 rise=1 td=160n
meas tran a_fly_dn50 when v(afly)=$&p50 fall=1 td=160n
meas tran a_fly_up90 when v(afly)=$&p90 rise=1 td=160n
meas tran a_gate_dn90 when v(agate)=$&d90 fall=1 td=160n
meas tran a_gate_up90 when v(agate)=$&d90 rise=1 td=160n
meas tran a_fly_dn90 when v(afly)=$&p90 fall=1 td=160n
meas tran an_fly_up50 when v(aflyn)=$&p50 rise=1 td=165n
meas tran an_gate_dn50 when v(agaten)=$&d50 fall=1 td=165n
meas tran an_gate_up50 when v(agaten)=$&d50 rise=1 td=165n
meas tran an_fly_dn50 when v(aflyn)=$&p50 fall=1 td=165n
meas tran b_fly_up50 when v(bfly)=$&p50 rise=1 td=160n
meas tran b_gate_dn50 when v(bgate)=$&d50 fall=1 td=160n
meas tran b_gate_up50 when v(bgate)=$&d50 rise=1 td=165n
meas tran b_fly_dn50 when v(bfly)=$&p50 fall=1 td=165n
let nov_a_on = a_gate_dn50 - a_fly_up50
let nov_a_off = a_fly_dn50 - a_gate_up50
let nov_a_on90 = a_gate_dn90 - a_fly_up90
let nov_a_off90 = a_fly_dn90 - a_gate_up90
let nov_an_on = an_gate_dn50 - an_fly_up50
let nov_an_off = an_fly_dn50 - an_gate_up50
let nov_b_on = b_gate_dn50 - b_fly_up50
let nov_b_off = b_fly_dn50 - b_gate_up50

* cell B delay
let delay_b_rise = b_fly_up50 - a_fly_up50
let delay_b_fall = b_fly_dn50 - a_fly_dn50

* gate clock low while its flying clock is below mid-swing, whole run
let bad = (v(agate) lt d50)*(v(afly) lt p50) + (v(agaten) lt d50)*(v(aflyn) lt p50)
let bad = bad + (v(bgate) lt d50)*(v(bfly) lt p50) + (v(bgaten) lt d50)*(v(bflyn) lt p50)
meas tran overlap_time integ bad from=0 to=320n

* dead time of cell A at each edge, both gate clocks above VDD/2
* It runs from the falling side's gate clock rising to the rising side's gate
* clock falling, so both PMOS switches of each stage are off throughout.
meas tran an_gate_up50b when v(agaten)=$&d50 rise=1 td=160n
meas tran a_gate_dn50b when v(agate)=$&d50 fall=1 td=160n
meas tran a_gate_up50b when v(agate)=$&d50 rise=1 td=160n
meas tran an_gate_dn50b when v(agaten)=$&d50 fall=1 td=160n
let dead_rise = a_gate_dn50b - an_gate_up50b
let dead_fall = an_gate_dn50b - a_gate_up50b

* flying edges of cell A finished, from the same gate clock edges
* A flying node left near mid-swing holds off charge transfer as a longer
* dead time would, so both nodes are timed to 10 and 90 percent of VPMP.
meas tran a_fly_up90c when v(afly)=$&p90 rise=1 td=$&an_gate_up50b
meas tran an_fly_dn10c when v(aflyn)=$&p10 fall=1 td=$&an_gate_up50b
meas tran an_fly_up90c when v(aflyn)=$&p90 rise=1 td=$&a_gate_up50b
meas tran a_fly_dn10c when v(afly)=$&p10 fall=1 td=$&a_gate_up50b
let done_rise_up = a_fly_up90c - an_gate_up50b
let done_rise_down = an_fly_dn10c - an_gate_up50b
let done_fall_up = an_fly_up90c - a_gate_up50b
let done_fall_down = a_fly_dn10c - a_gate_up50b

* sequencer clock, held low before EN rises
meas tran clkseq_delay trig v(clk) val=$&d50 rise=1 td=160n targ v(clkseq) val=$&d50 rise=1 td=160n
meas tran clkseq_early max v(clkseq) from=0 to=10n

* first edges after DRIVE_EN rises
meas tran first_fly_up when v(afly)=$&p50 rise=1 td=40n
meas tran first_gate_dn when v(agate)=$&d50 fall=1 td=40n
meas tran first_gate_up when v(agate)=$&d50 rise=1 td=40n
meas tran first_fly_dn when v(afly)=$&p50 fall=1 td=40n
let nov_first_on = first_gate_dn - first_fly_up
let nov_first_off = first_fly_dn - first_gate_up

* outputs parked while DRIVE_EN is low
let fly_all = v(afly) + v(aflyn) + v(bfly) + v(bflyn)
meas tran parked_fly_max max fly_all from=257n to=263n
meas tran parked_gate_min min v(agate) from=257n to=263n
meas tran parked_gaten_min min v(agaten) from=257n to=263n
meas tran parked_bgate_min min v(bgate) from=257n to=263n
meas tran parked_bgaten_min min v(bgaten) from=257n to=263n

* supply currents over four periods, and the share charging the loads
let fly_load = (i(vla)+abs(i(vla)) + i(vlan)+abs(i(vlan)) + i(vlb)+abs(i(vlb)) + i(vlbn)+abs(i(vlbn)))/2
let gate_load = (i(vga)+abs(i(vga)) + i(vgan)+abs(i(vgan)) + i(vgb)+abs(i(vgb)) + i(vgbn)+abs(i(vgbn)))/2
meas tran i_vdd avg i(vdd) from=160n to=240n
meas tran i_vpmp avg i(vpmp) from=160n to=240n
meas tran i_fly_load avg fly_load from=160n to=240n
meas tran i_gate_load avg gate_load from=160n to=240n
let vpmp_own = -i_vpmp - i_fly_load
let vdd_own = -i_vdd - i_gate_load

echo "RESULT supply $&vd pump $&vp"
print fly_rise fly_fall flyn_rise gate_fall gate_rise
print cross1 cross2
print nov_a_on nov_a_off nov_a_on90 nov_a_off90 nov_an_on nov_an_off nov_b_on nov_b_off
print clkseq_delay clkseq_early
print delay_b_rise delay_b_fall overlap_time nov_first_on nov_first_off
print dead_rise dead_fall done_rise_up done_rise_down done_fall_up done_fall_down
print parked_fly_max parked_gate_min parked_gaten_min parked_bgate_min parked_bgaten_min
print i_vdd i_vpmp i_fly_load i_gate_load vpmp_own vdd_own
wrdata clkgen_wave v(clk) v(afly) v(aflyn) v(agate) v(agaten) v(bfly) v(bflyn) v(bgate) v(bgaten)
.endc
.end
