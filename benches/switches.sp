* switches: on-resistance over node voltage and off-leakage of each switch type of the core
* (capcore_tg, capcore_refp, capcore_refn in spice/capcore.spice), driven as clkgen does
* (0 / vdd). Ron from a 1 mV difference across the on switch, the node swept over the
* range it sees in the converter; leakage with the switch off and the voltages a held DAC
* plate sees. Prints (reported, no row):
*   ron_tg_max_ohm      transmission gate, worst over 0.35 to 1.45 V (inputs, outputs, plates)
*   ron_tg_vcm_ohm      transmission gate at vcm (summing nodes, RST, SHARE, DUMP)
*   ron_refp_ohm        refp switch at 1.4 V;  ron_refn_ohm: refn switch at 0.4 V
*   leak_tg_pa          off gate, 0.5 V across (either sign), worst
*   leak_refp_pa, leak_refn_pa   off reference switch facing a plate at vcm
*   leak_plate_na       a held plate's total: one reference switch and four gates (REF,
*                       RST, SHARE, two DUMP), each at its worst; budget 4 nA at ff_hot
.param vcmv=0.9
Vdd vdda 0 {vdd}
* --- Ron: three switches on, each between a swept node and that node + 1 mV
Vx x 0 0.9
Vd1 x1 x 1m
Xtg x x1 vdda 0 vdda 0 capcore_tg
Vd2 x2 x 1m
Xrp x x2 0 vdda capcore_refp
Vd3 x3 x 1m
Xrn x x3 vdda 0 capcore_refn
* --- leakage: the same types off
Vh1 h1 0 1.4
Vm1 m1 0 {vcmv}
Xtgo1 h1 m1 0 vdda vdda 0 capcore_tg
Vh2 h2 0 0.4
Vm2 m2 0 {vcmv}
Xtgo2 h2 m2 0 vdda vdda 0 capcore_tg
Vp3 p3 0 {vcmv}
Vr3 r3 0 1.4
Xrpo p3 r3 vdda vdda capcore_refp
Vp4 p4 0 {vcmv}
Vr4 r4 0 0.4
Xrno p4 r4 0 0 capcore_refn
* The core itself, every switch off and every port at vcm or a rail: it loads the switch
* types above with the cell (signoff supplies a cell's file where the deck names the cell).
Xcore vdda 0 m1 m1 m1 m1 m1 m1 m1 m1 m1
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda capcore
.control
dc Vx 0.35 1.45 0.01
let ron_tg = 1e-3/abs(i(Vd1))
let ron_rp = 1e-3/abs(i(Vd2))
let ron_rn = 1e-3/abs(i(Vd3))
let ron_tg_max_ohm = vecmax(ron_tg)
meas dc ron_tg_vcm_ohm find ron_tg at=0.9
meas dc ron_refp_ohm find ron_rp at=1.4
meas dc ron_refn_ohm find ron_rn at=0.4
echo "ron_tg_max_ohm = $&ron_tg_max_ohm"
op
let l1 = abs(i(Vh1))
let l2 = abs(i(Vh2))
let leak_tg_pa = max(l1, l2)*1e12
let leak_refp_pa = abs(i(Vp3))*1e12
let leak_refn_pa = abs(i(Vp4))*1e12
let leak_plate_na = (max(leak_refp_pa, leak_refn_pa) + 4*leak_tg_pa)*1e-3
echo "leak_tg_pa = $&leak_tg_pa"
echo "leak_refp_pa = $&leak_refp_pa"
echo "leak_refn_pa = $&leak_refn_pa"
echo "leak_plate_na = $&leak_plate_na"
.endc
.end
