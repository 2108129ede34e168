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
+ v(x1.pg) v(x1.pgc) v(x1.sn) v(x1.x) v(x1.y) v(x1.dis) v(x1.gr) i(vdd)

.control
set num_threads=1
* Start from all nodes at 0 V with the supply: the operating point stalls at slow
* in the isolated p-well's junction model.
tran 50p 700n uic

* device terminals (drain gate source bulk) of every MOS in bootstrap_switch, thin
* oxide (hv 0) and thick oxide (hv 1)
set nm = ( xi1n xi1p xi2n xi2p xi3n xi3p xmain xmx xmy xmp xmin xmpo xmpc xmpi xmgc xmgo xmgh xms xmsh xon1 xon2 xop1 xop2 )
set dn = ( x1.enb x1.enb x1.enp x1.enp x1.dis x1.dis in x1.x vdd x1.y x1.x x1.y x1.pg x1.pgc x1.gr x1.gm x1.gm x1.g x1.sn off off x1.on1 off )
set gn = ( en en x1.enb x1.enb x1.enp x1.enp x1.g off x1.g x1.pg x1.g x1.g vdd x1.enp vdd x1.enb x1.enb vdd x1.enb x1.sn x1.enp x1.enp x1.sn )
set sn = ( vss vdd vss vdd vss vdd top vss x1.y x1.g in x1.pg x1.pgc x1.x x1.gm vss vdd x1.sn vdd vss vss vdd x1.on1 )
set bn = ( vss vdd vss vdd vss vdd x1.x vss x1.y x1.y x1.x x1.y vss vss vss vss vdd vss vdd vss vss vdd vdd )
set ty = ( 1 -1 1 -1 1 -1 1 1 -1 -1 1 -1 1 1 1 1 -1 1 -1 1 1 -1 -1 )
set hv = ( 0 0 0 0 0 0 0 0 1 1 0 1 0 0 0 0 0 0 0 0 0 0 0 )

let max_vgs = 0
let max_vgd = 0
let max_vds = 0
let max_vgb_nc = 0
let hv_vgs = 0
let hv_vgd = 0
let hv_vds = 0
let hv_vgb = 0
set at_vgs = none
set at_vgd = none
set at_vds = none
set at_vgb = none
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let vgs = v($gn[$k]) - v($sn[$k])
  let vgd = v($gn[$k]) - v($dn[$k])
  let vds = v($dn[$k]) - v($sn[$k])
  let vgb = v($gn[$k]) - v($bn[$k])
  let chan = (vgs * $ty[$k] gt 0.4) + (vgd * $ty[$k] gt 0.4)
  let nochan = chan eq 0
  let dev_vgs = vecmax(abs(vgs))
  let dev_vgd = vecmax(abs(vgd))
  let dev_vds = vecmax(abs(vds))
  let dev_vgb = vecmax(abs(vgb) * nochan)
  let thick = $hv[$k]
  if thick > 0
    let hv_vgs = max(hv_vgs, dev_vgs)
    let hv_vgd = max(hv_vgd, dev_vgd)
    let hv_vds = max(hv_vds, dev_vds)
    let hv_vgb = max(hv_vgb, vecmax(abs(vgb)))
  else
    if dev_vgs > max_vgs
      let max_vgs = dev_vgs
      set at_vgs = $nm[$k]
    end
    if dev_vgd > max_vgd
      let max_vgd = dev_vgd
      set at_vgd = $nm[$k]
    end
    if dev_vds > max_vds
      let max_vds = dev_vds
      set at_vds = $nm[$k]
    end
    if dev_vgb > max_vgb_nc
      let max_vgb_nc = dev_vgb
      set at_vgb = $nm[$k]
    end
  end
end

* thin oxide
echo "max_vgs_v = $&max_vgs"
echo "max_vgd_v = $&max_vgd"
echo "max_vds_v = $&max_vds"
echo "max_vgb_nochannel_v = $&max_vgb_nc"
echo "worst devices: Vgs $at_vgs, Vgd $at_vgd, Vds $at_vds, gate to bulk $at_vgb"

* thick oxide, gate to bulk at any time
echo "hv_max_vgs_v = $&hv_vgs"
echo "hv_max_vgd_v = $&hv_vgd"
echo "hv_max_vds_v = $&hv_vds"
echo "hv_max_vgb_v = $&hv_vgb"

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

* boost plate at the sampling instant, on the falling edges with the input at 1.0 V
* (265 ns) and at 0.08 V (465 ns): where the gate falls through x plus 0.4 V, a
* threshold of the sampling device with its bulk on x, and where it falls below 0.3 V
let vgx = v(x1.g) - v(x1.x)
let xin = v(x1.x) - v(in)
meas tran x_samp_hi find v(x1.x) when vgx=0.4 fall=1 td=265n
meas tran xin_samp_hi find xin when vgx=0.4 fall=1 td=265n
meas tran xin_g03_hi find xin when v(x1.g)=0.3 fall=1 td=265n
meas tran x_samp_lo find v(x1.x) when vgx=0.4 fall=1 td=465n
meas tran xin_samp_lo find xin when vgx=0.4 fall=1 td=465n
meas tran xin_g03_lo find xin when v(x1.g)=0.3 fall=1 td=465n
let xin_hi = xin_samp_hi * 1e3
let xin_lo = xin_samp_lo * 1e3
let xin_g_hi = xin_g03_hi * 1e3
let xin_g_lo = xin_g03_lo * 1e3
echo "x_at_sampling_hi_v = $&x_samp_hi"
echo "x_minus_in_at_sampling_hi_mv = $&xin_hi"
echo "x_minus_in_gate_03_hi_mv = $&xin_g_hi"
echo "x_at_sampling_lo_v = $&x_samp_lo"
echo "x_minus_in_at_sampling_lo_mv = $&xin_lo"
echo "x_minus_in_gate_03_lo_mv = $&xin_g_lo"

* supply power over one 200 ns period, the 5 MS/s rate, with the off load
meas tran idd avg i(vdd) from=500n to=700n
meas tran vdd_level find v(vdd) at=600n
let power = -idd * vdd_level * 1e6
echo "power_uw = $&power"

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
