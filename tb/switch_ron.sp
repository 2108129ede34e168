bootstrap switch: on-resistance over the input range, off-state coupling, split-switch injection

* supply ramp
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0

* on-resistance: sampling switch on the top plate, 25 ns on in every 200 ns,
* input at 0.08, 0.5 and 0.92 V in turn and 50 uA drawn from the top plate
* during the last 10 ns of each on phase
vsrc src 0 pwl(0 0.08 140n 0.08 140.1n 0.5 340n 0.5 340.1n 0.92)
rsrc src in 50
ven en 0 pulse(0 {vdd} 40n 100p 100p 25n 200n)
x1 in top en vdd vss off1 bootstrap_switch
xctop top vss cap_cmim w=31.6u l=31.6u
iload top vss pulse(0 50u 55n 100p 100p 9.8n 200n)

* split switch: left node 1.0 pF fed by a sampling switch, fine node 0.5 pF;
* the sampling switch opens 10 ns before the split switch, as on falling edge 8
vsrc2 src2 0 pwl(0 0.45 140n 0.45 140.1n 0.5 340n 0.5 340.1n 0.55)
rsrc2 src2 in2 50
ven2 en2 0 pulse(0 {vdd} 40n 100p 100p 25n 200n)
ven3 en3 0 pulse(0 {vdd} 40n 100p 100p 35n 200n)
x2 in2 left en2 vdd vss off2 bootstrap_switch
x3 left fine en3 vdd vss off3 bootstrap_switch
xcleft left vss cap_cmim w=25.8u l=25.8u
xcfine fine vss cap_cmim w=18.2u l=18.2u

* off-state coupling between the two sides, both held at 0.5 V
* a 10 mV/ns ramp on one side at 500 ns; the current it couples through is read on the other
vac1 a1 0 pwl(0 0.5 500n 0.5 510n 0.6)
vac2 a2 0 dc 0.5
vdd4 vdd4 0 {vdd}
x4 a1 a2 vss vdd4 vss off4 bootstrap_switch

.option method=gear reltol=1e-4
.save v(in) v(top) v(left) v(fine) i(vac2)

.control
set num_threads=1
* Start from all nodes at 0 V with the supply: the operating point stalls at slow
* in the isolated p-well's junction model.
tran 50p 600n uic
let vdrop = v(in) - v(top)
meas tran d1 avg vdrop from=62n to=64.5n
meas tran d2 avg vdrop from=262n to=264.5n
meas tran d3 avg vdrop from=462n to=464.5n
let ron_lo = d1 / 50u
let ron_mid = d2 / 50u
let ron_hi = d3 / 50u
let ron_max = max(ron_lo, max(ron_mid, ron_hi))
let ron_min = min(ron_lo, min(ron_mid, ron_hi))
let spread = (ron_max - ron_min) / ron_min * 100
echo "ron_008_ohm = $&ron_lo"
echo "ron_050_ohm = $&ron_mid"
echo "ron_092_ohm = $&ron_hi"
echo "ron_ohm = $&ron_max"
echo "ron_spread_pct = $&spread"

* split switch: step on the left node when the split opens at 75 ns (+200 ns)
meas tran l1a find v(left) at=74.5n
meas tran l1b find v(left) at=90n
meas tran l2a find v(left) at=274.5n
meas tran l2b find v(left) at=290n
meas tran l3a find v(left) at=474.5n
meas tran l3b find v(left) at=490n
let inj1 = (l1b - l1a) * 1e3
let inj2 = (l2b - l2a) * 1e3
let inj3 = (l3b - l3a) * 1e3
let injspread = (max(inj1, max(inj2, inj3)) - min(inj1, min(inj2, inj3)))
echo "split_inj_045_mv = $&inj1"
echo "split_inj_050_mv = $&inj2"
echo "split_inj_055_mv = $&inj3"
echo "split_inj_spread_mv = $&injspread"

* off-state coupling: current during the ramp less the leakage before it, over the slope
meas tran i_ramp avg i(vac2) from=502n to=509n
meas tran i_still avg i(vac2) from=490n to=499n
let coff = abs(i_ramp - i_still) / 1e7 * 1e15
echo "coff_ff = $&coff"
.endc
.end
