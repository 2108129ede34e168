bootstrap switch: terminal stress and gate timing, full-scale steps into the top plate

* supply ramp
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0

* input alternates between 0.08 V and the 1.0 V over-range level, so every
* turn-on starts with the top plate at the other end of the range
vsrc src 0 pulse(0.08 1.0 140n 100p 100p 200n 400n)
rsrc src in 50

* en: sampling phase, 25 ns on in every 200 ns
ven en 0 pulse(0 {vdd} 40n 100p 100p 25n 200n)

* switch under test, top plate and one logic input on off
x1 in top en vdd vss off bootstrap_switch
xctop top vss cap_cmim w=31.6u l=31.6u
xloadn offb off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadp offb off vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=gear reltol=1e-4 klu
.save v(en) v(in) v(off) v(top) v(vdd) v(vss) v(x1.enb) v(x1.enp) v(x1.g) v(x1.gm) v(x1.on1)
+ v(x1.pg) v(x1.sn) v(x1.x) v(x1.y)

.control
set num_threads=1
tran 50p 700n

* device terminals (drain gate source bulk) of every MOS in bootstrap_switch
set dn = ( x1.enb x1.enb x1.enp x1.enp in x1.x vdd x1.y x1.x x1.y x1.pg x1.g x1.gm x1.g off off x1.on1 off top )
set gn = ( en en x1.enb x1.enb x1.g x1.enb x1.g x1.pg x1.g x1.g x1.enp vdd x1.enb vdd x1.sn x1.enp x1.enp x1.sn x1.enb )
set sn = ( vss vdd vss vdd top vss x1.y x1.g in x1.pg x1.x x1.gm vss x1.sn vss vss vdd x1.on1 in )
set bn = ( vss vdd vss vdd vss vss x1.y x1.y vss x1.y vss vss vss vss vss vss vdd vdd vdd )
set ty = ( 1 -1 1 -1 1 1 -1 -1 1 -1 1 1 1 1 1 1 -1 -1 -1 )

let max_vgs = 0
let max_vgd = 0
let max_vds = 0
let max_vgb_nc = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let vgs = v($gn[$k]) - v($sn[$k])
  let vgd = v($gn[$k]) - v($dn[$k])
  let vds = v($dn[$k]) - v($sn[$k])
  let vgb = v($gn[$k]) - v($bn[$k])
  let chan = (vgs * $ty[$k] gt 0.4) + (vgd * $ty[$k] gt 0.4)
  let nochan = chan eq 0
  let max_vgs = max(max_vgs, vecmax(abs(vgs)))
  let max_vgd = max(max_vgd, vecmax(abs(vgd)))
  let max_vds = max(max_vds, vecmax(abs(vds)))
  let max_vgb_nc = max(max_vgb_nc, vecmax(abs(vgb) * nochan))
end
echo "max_vgs_v = $&max_vgs"
echo "max_vgd_v = $&max_vgd"
echo "max_vds_v = $&max_vds"
echo "max_vgb_nochannel_v = $&max_vgb_nc"

* gate timing on the rising step (0.08 V to 1.0 V) at 240 ns
let vgsmain = v(x1.g) - v(in)
meas tran vgs_on find vgsmain at=260n
let vgs95 = 0.95 * vgs_on
meas tran t_en_r when v(en)=0.6 rise=2
meas tran t_boost when vgsmain=vgs95 rise=1 td=240n
meas tran t_en_f when v(en)=0.6 fall=2
meas tran t_gfall when v(x1.g)=0.3 fall=1 td=265n
meas tran t_off_r when v(off)=0.6 rise=1 td=265n
meas tran g_at_off find v(x1.g) when v(off)=0.6 rise=1 td=265n
meas tran t_off_f when v(off)=0.6 fall=1 td=239n
let boost_ns = (t_boost - t_en_r) * 1e9
let fall_ns = (t_gfall - t_en_f) * 1e9
let off_rise_ns = (t_off_r - t_en_f) * 1e9
let off_fall_ns = (t_off_f - t_en_r) * 1e9
echo "vgs_on_v = $&vgs_on"
echo "boost_ns = $&boost_ns"
echo "gate_fall_ns = $&fall_ns"
echo "off_rise_ns = $&off_rise_ns"
echo "off_fall_ns = $&off_fall_ns"
echo "gate_at_off_v = $&g_at_off"

* junction forward bias of the boost well (vdd above y)
let fwd = vecmax(v(vdd) - v(x1.y))
echo "well_forward_v = $&fwd"

* pedestal: held top plate 10 ns after opening against its value before en falls
meas tran top_hi0 find v(top) at=264.9n
meas tran top_hi1 find v(top) at=275n
meas tran top_lo0 find v(top) at=464.9n
meas tran top_lo1 find v(top) at=475n
let ped_hi = (top_hi1 - top_hi0) * 1e3
let ped_lo = (top_lo1 - top_lo0) * 1e3
echo "pedestal_hi_mv = $&ped_hi"
echo "pedestal_lo_mv = $&ped_lo"
.endc
.end
