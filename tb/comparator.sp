comparator bench: one conversion frame with small, large and recovery inputs

.param t0=30n period=12.5n
.param d2=0.5m d3=-0.5m d4=2m d5=-2m d6=400m d7=-0.5m d8=-400m
.param d11=0.5m d12=-0.5m d13=2m d14=-2m d15=0.5m

* supplies
vsup vdd 0 pwl(0 0 20n {vdd})
vgnd vss 0 0
vfeed feed 0 pwl(0 0 20n {vdd})

* 10 uA bias through a PMOS mirror, as in the converter
iref bias_ref 0 pwl(0 0 20n 10u)
xfeed_diode bias_ref bias_ref feed feed sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfeed_mirror bias_out bias_ref feed feed sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
vbias_sense bias_out ibias 0

* clock, enable and preamplifier enable through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t0+25.3n} 0 {t0+25.4n} {vdd} {t0+100.3n} {vdd} {t0+100.4n} 0
+ {t0+137.8n} 0 {t0+137.9n} {vdd} {t0+200.3n} {vdd} {t0+200.4n} 0)
ren en_src en 50
vpre pre_src 0 pwl(0 0 {t0+25.2n} 0 {t0+25.3n} {vdd} {t0+200.6n} {vdd} {t0+200.7n} 0)
rpre pre_src pre_en 50

* sampling switch on the top plates, opens at the end of cycle 1
vsample sample 0 pwl(0 0 20n {vdd} {t0+24.7n} {vdd} {t0+24.8n} 0)
vsample_b sample_b 0 0
xsample_pn inp sample top_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsample_nn inn sample top_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sampled 40 mV low: turning the preamplifier on lifts the floating top plates by about
* that much, so the evaluations sit near vcm as the headroom figure assumes
vtop top_ref 0 {vcm-40m}

* bottom plates step just after each rising edge
vbp bp_src 0 pwl(0 {vcm}
+ {t0+25.5n} {vcm} {t0+25.6n} {vcm+d2/2} {t0+38n} {vcm+d2/2} {t0+38.1n} {vcm+d3/2}
+ {t0+50.5n} {vcm+d3/2} {t0+50.6n} {vcm+d4/2} {t0+63n} {vcm+d4/2} {t0+63.1n} {vcm+d5/2}
+ {t0+75.5n} {vcm+d5/2} {t0+75.6n} {vcm+d6/2} {t0+88n} {vcm+d6/2} {t0+88.1n} {vcm+d7/2}
+ {t0+100.5n} {vcm+d7/2} {t0+100.6n} {vcm+d8/2} {t0+138n} {vcm+d8/2} {t0+138.1n} {vcm+d11/2}
+ {t0+150.5n} {vcm+d11/2} {t0+150.6n} {vcm+d12/2} {t0+163n} {vcm+d12/2} {t0+163.1n} {vcm+d13/2}
+ {t0+175.5n} {vcm+d13/2} {t0+175.6n} {vcm+d14/2} {t0+188n} {vcm+d14/2} {t0+188.1n} {vcm+d15/2})
vbn bn_src 0 pwl(0 {vcm}
+ {t0+25.5n} {vcm} {t0+25.6n} {vcm-d2/2} {t0+38n} {vcm-d2/2} {t0+38.1n} {vcm-d3/2}
+ {t0+50.5n} {vcm-d3/2} {t0+50.6n} {vcm-d4/2} {t0+63n} {vcm-d4/2} {t0+63.1n} {vcm-d5/2}
+ {t0+75.5n} {vcm-d5/2} {t0+75.6n} {vcm-d6/2} {t0+88n} {vcm-d6/2} {t0+88.1n} {vcm-d7/2}
+ {t0+100.5n} {vcm-d7/2} {t0+100.6n} {vcm-d8/2} {t0+138n} {vcm-d8/2} {t0+138.1n} {vcm-d11/2}
+ {t0+150.5n} {vcm-d11/2} {t0+150.6n} {vcm-d12/2} {t0+163n} {vcm-d12/2} {t0+163.1n} {vcm-d13/2}
+ {t0+175.5n} {vcm-d13/2} {t0+175.6n} {vcm-d14/2} {t0+188n} {vcm-d14/2} {t0+188.1n} {vcm-d15/2})
rbp bp_src bp 50
rbn bn_src bn 50
xcap_p inp bp cap_cmim w=18.3u l=18.3u
xcap_n inn bn cap_cmim w=18.3u l=18.3u

xdut inp inn clk en pre_en out vdd vss ibias comparator

* next stage: one digital input
xload_n load_y out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load_y out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire_out out vss cparasitic c=3f

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) v(xdut.cs1) v(xdut.mid_a) v(xdut.mid_b) i(vsup) i(vbias_sense) @n.xdut.xtail1.nsg13_lv_pmos[vdss]
tran 10p 232n 0 50p

let t0 = 30e-9
let period = 12.5e-9
let vdiff = v(inp) - v(inn)
meas tran vdd_v find v(vdd) at=100n
let vmid = vdd_v/2

* decisions, resolution time and kickback, evaluation by evaluation
let errors = 0
let resolve = 0
let kick = 0
let kick_diff = 0
let min_input = 1
let last = -1
foreach k 2 3 4 5 6 7 11 12 13 14 15
  let t_fall = t0 + $k*period + 6.3e-9
  let t_before = t_fall - 0.2e-9
  let t_read = t0 + ($k+1)*period
  let t_end = t_read + 0.45e-9
  meas tran vin find vdiff at=$&t_before
  meas tran vo find v(out) at=$&t_read
  let want = vin gt 0
  let got = vo gt vmid
  let errors = errors + (want ne got)
  if abs(vin) lt 1e-3
    let min_input = min(min_input, abs(vin))
    if (last ge 0) & (got ne last)
      if got
        let level = 0.9*vdd_v
      else
        let level = 0.1*vdd_v
      end
      meas tran t_out when v(out)=$&level cross=1 td=$&t_fall
      let resolve = max(resolve, t_out - t_fall)
    end
  end
  let last = got
  meas tran vp0 find v(inp) at=$&t_before
  meas tran vn0 find v(inn) at=$&t_before
  meas tran vd0 find vdiff at=$&t_before
  meas tran vp_hi max v(inp) from=$&t_before to=$&t_end
  meas tran vp_lo min v(inp) from=$&t_before to=$&t_end
  meas tran vn_hi max v(inn) from=$&t_before to=$&t_end
  meas tran vn_lo min v(inn) from=$&t_before to=$&t_end
  meas tran vd_hi max vdiff from=$&t_before to=$&t_end
  meas tran vd_lo min vdiff from=$&t_before to=$&t_end
  let kick = max(kick, max(max(vp_hi - vp0, vp0 - vp_lo), max(vn_hi - vn0, vn0 - vn_lo)))
  let kick_diff = max(kick_diff, max(vd_hi - vd0, vd0 - vd_lo))
end

* supply and bias current over the 16-cycle frame
let t_start = t0
let t_stop = t0 + 16*period
meas tran i_supply avg i(vsup) from=$&t_start to=$&t_stop
meas tran i_bias avg i(vbias_sense) from=$&t_start to=$&t_stop
let power = vdd_v*(i_bias - i_supply)

* tail headroom and preamplifier off state
let t_first = t0 + 2*period + 6.1e-9
meas tran v_cs find v(xdut.cs1) at=$&t_first
meas tran v_dsat find @n.xdut.xtail1.nsg13_lv_pmos[vdss] at=$&t_first
meas tran cm_in find v(inp) at=$&t_first
let margin = vdd_v - v_cs - v_dsat
let headroom = v_cs - cm_in + v_dsat
let t_sample_end = t0 + 24.7e-9
meas tran cs_off max v(xdut.cs1) from=$&t0 to=$&t_sample_end
meas tran mid_a_off max v(xdut.mid_a) from=$&t0 to=$&t_sample_end
meas tran mid_b_off max v(xdut.mid_b) from=$&t0 to=$&t_sample_end
let pair_off = max(cs_off, max(mid_a_off, mid_b_off))

let errors_out = errors
let resolve_ns = resolve*1e9
let kickback_mv = kick*1e3
let kickback_diff_mv = kick_diff*1e3
let power_uw = power*1e6
let tail_margin_mv = margin*1e3
let input_cm_mv = cm_in*1e3
let headroom_mv = headroom*1e3
let min_input_mv = min_input*1e3
meas tran v_plus find vdiff at=86.1e-9
meas tran v_minus find vdiff at=98.6e-9
let input_cap_ff = 502*(4e-3/(v_plus - v_minus) - 1)
let pair_off_mv = pair_off*1e3
echo "decision_errors = $&errors_out"
echo "resolve_ns = $&resolve_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "power_uw = $&power_uw"
echo "tail_margin_mv = $&tail_margin_mv"
echo "headroom_mv = $&headroom_mv"
echo "input_cm_mv = $&input_cm_mv"
echo "min_input_mv = $&min_input_mv"
echo "pair_off_mv = $&pair_off_mv"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
