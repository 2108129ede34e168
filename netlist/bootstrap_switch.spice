* bootstrap_switch: bootstrapped NMOS switch with a gate-off sense output

* off is high once the boosted gate has fallen below about 0.3 V while en is low.
.subckt bootstrap_switch in out en vdd vss off

* input inverters
xi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, minimum load on the bridge
xi1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
xi2n enp enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives xmpi, the NOR and the third inverter
xi2p enp enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS
xi3n dis enp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the kick capacitor
xi3p dis enp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

* main switch, about 175 Ohm at typical with the gate a supply above the input
* Its bulk is the boost plate x in the kit's isolated p-well, so Vgs and Vbs stay fixed
* while tracking and the threshold does not follow the input. xmin shares the well, so
* neither gate sits more than a threshold above its bulk once the channel is gone.
xmain in g out x sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u ; 4 um, 175 Ohm at typical; wider adds junction on the top plate
xiso x vdd vss isolbox w=6u l=5u ; nBuLay on vdd; leaves a 3.9 um by 2.9 um p-well inside the ring for xmain's two 2 um fingers, xmin and the tap

* boost capacitor, about twenty times the gate load, and the anchor on its bottom plate
* The anchor keeps x near ground while the first charge leaves y at turn-on, before
* the input device has connected x to the input.
xcb y x cap_cmim w=20u l=20u
xcx x vss cap_cmim w=10u l=10u

* charge phase: x to ground, y to the supply
* xmx waits for the sense output, so x stays on the input until the gate has fallen. On
* enb it would divide the input to ground through xmin during the sampling edge.
xmx x off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds x within the 25 ns off phase
xmy vdd g y y sg13_hv_pmos w=4u l=0.5u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u ; tops y up to the supply, 4 um so a cold ss device fills it within 20 ns of power-up

* track phase: y onto the gate, x onto the input
* The three PMOS on y are thick oxide (rated at L of 0.5 um and more): until off grounds
* x after turn-off, y stays a supply above the input while the gate is already low.
xmp y pg g y sg13_hv_pmos w=6u l=0.5u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.36u ; 6 um, passes y onto the gate in about 1 ns; the gate side in the middle
xmin x g in x sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; ties x to the input; narrow, so that at turn-on x does not run far ahead of the top plate and lift the gate more than a supply above it
xmpo y g pg y sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds pg at y while the gate is low
xmpc pg vdd pgc vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode of xmpi, since pg reaches y, a supply above the input, before off grounds x
xmpi pgc enp x vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls pg to x at turn-on, as wide as the cascode

* turn-off kick: dis rises after xmpi is off and lifts pg, so xmp opens early in the
* discharge and pg no longer dips below ground at a low input, which would stress xmpc.
* The discharge starts on enb, two gate delays earlier, so the kick cannot lift the gate
* above its tracking level. In the split switch pg follows the top plate through xmin,
* xmpi and xmpc, which conduct weakly near 0.6 V at slow, so a larger capacitor here adds
* a slow tail to every bit's settling.
xck pg dis cap_cmim w=1.3u l=1.3u ; about 3.4 fF against about 17 fF on pg, a 0.2 V kick; 6 fF bent the held top plate at slow

* gate discharge, cascoded so neither device sees the boosted gate
* The discharge current drops across xrg, which keeps Vds of xmgc under 1.6 V while the
* gate is still a supply above a 1.0 V input; a cold ss cascode alone sits a threshold
* and its overdrive below vdd, which leaves it up to 1.8 V.
xrg g gr vss rppd w=1u l=5.8u ; about 1.5 kOhm, a 0.5 mA discharge drops 0.75 V
xmgc gr vdd gm vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cascode of the discharge, its gate at vdd keeps Vds of xmgo under a supply
xmgo gm enb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; discharge, the gate falls in 0.23 to 0.34 ns
xmgh gm enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds gm at vdd while tracking, so xmgc sees only the input; minimum

* gate sense: NOR of en and the limited gate, with its threshold low on the gate input
xms g vdd sn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; limits the sensed gate to vdd less a threshold, minimum
xmsh sn enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sn at vdd while tracking, against the kick of off's fall; minimum
xon1 off sn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong on the gate input, so off waits until the gate is near 0.3 V
xon2 off enp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; en side of the NOR
xop1 on1 enp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; en side of the NOR
xop2 off sn on1 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak and long on the gate input, for the low threshold

* wiring
xwg g vss cparasitic c=2f
xwy y vss cparasitic c=2f
xwx x vss cparasitic c=2f
xwsn sn vss cparasitic c=1f
* slows the sense node, so the gate's edges kick it less far past the rails
xcsn sn vss cap_cmim w=2u l=2u
xwoff off vss cparasitic c=1f
.ends bootstrap_switch
