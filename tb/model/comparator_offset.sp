Model parameters: comparator offset, bisection on the input over repeated short runs
.include @header@
.include @netlist@

* The comparator alone, as in its own offset bench, because a bisection over the whole
* front end costs about 20 s of CPU a run. It decides on the fine node through its real
* load: a top plate of about 600 fF a side, fed by bottom-plate steps.
xdut inp inn clk en pre_en out vdd vss ibias comparator

.param step = 0
.param t0 = 30n

* supplies, and the 10 uA bias through a PMOS mirror as the amplifier sources it
vsup vdd 0 pwl(0 0 20n {vdd})
vgnd vss 0 0
vfeed feed 0 pwl(0 0 20n {vdd})
iref bias_ref 0 pwl(0 0 20n 10u)
xfeed_diode bias_ref bias_ref feed feed sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfeed_mirror ibias bias_ref feed feed sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* clock, enable and preamplifier enable through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t0+25.3n} 0 {t0+25.4n} {vdd})
ren en_src en 50
vpre pre_src 0 pwl(0 0 {t0+25.2n} 0 {t0+25.3n} {vdd})
rpre pre_src pre_en 50

* Top plates sampled until the end of cycle 1, 40 mV low, because turning the preamplifier
* on lifts them by about that much. The step lands after rising edge 2 and the decision
* read is the second after turn-on, on falling edge 3.
vsample sample 0 pwl(0 0 20n {vdd} {t0+24.7n} {vdd} {t0+24.8n} 0)
xsample_p inp sample top_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsample_n inn sample top_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtop top_ref 0 {vcm-40m}
vbp bp_src 0 pwl(0 {vcm} {t0+25.5n} {vcm} {t0+25.6n} {vcm+step/2})
vbn bn_src 0 pwl(0 {vcm} {t0+25.5n} {vcm} {t0+25.6n} {vcm-step/2})
rbp bp_src bp 50
rbn bn_src bn 50
xcap_p inp bp cap_cmim w=18.3u l=18.3u
xcap_n inn bn cap_cmim w=18.3u l=18.3u

* next stage: one digital input
xload_n load_y out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load_y out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire_out out vss cparasitic c=3f

.option reltol=1e-3 klu
.control
set num_threads=1
set numdgt=10
save v(inp) v(inn) v(out) v(vdd)

* The first two runs take the ends of the range, then each run halves the bracket. The
* state lives in shell variables, because every tran opens a new plot.
set low = -@range@
set high = @range@
foreach run @runs@
  if $run eq 0
    let input = $low
  else
    if $run eq 1
      let input = $high
    else
      let input = ($low + $high)/2
    end
  end
  set input_now = "$&input"
  alterparam step = $input_now
  reset
  tran 10p 81n 0 0.2n

  let vdiff = v(inp) - v(inn)
  meas tran input_diff find vdiff at=73.6n
  meas tran decision find v(out) at=79.7n
  meas tran supply find v(vdd) at=79.7n
  let up = decision gt supply/2
  echo "cmp_search $run $input_now $&input_diff $&up"
  if $run > 1
    if up
      set high = $input_now
    else
      set low = $input_now
    end
  end
end

let draw_comparator = @n.xdut.xin1_p.nsg13_lv_pmos[delvto]
echo "draw_comparator $&draw_comparator"
.endc
.end
