comparator offset: bisection on the input over repeated short transients

* differential bottom-plate steps, set by the search below
.param step_first=0 step_second=0
.param t0=30n period=12.5n

* supplies
vsup vdd 0 pwl(0 0 20n {vdd})
vgnd vss 0 0
vfeed feed 0 pwl(0 0 20n {vdd})

* 10 uA bias through a PMOS mirror, as in the converter
iref bias_ref 0 pwl(0 0 20n 10u)
xfeed_diode bias_ref bias_ref feed feed sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfeed_mirror ibias bias_ref feed feed sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* clock, enable and preamplifier enable through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t0+25.3n} 0 {t0+25.4n} {vdd})
ren en_src en 50
vpre pre_src 0 pwl(0 0 {t0+25.2n} 0 {t0+25.3n} {vdd})
rpre pre_src pre_en 50

* sampling switch on the top plates, opens at the end of cycle 1
* The top plates are sampled 40 mV low because turning the preamplifier on lifts them by
* about that much, as in the comparator bench.
vsample sample 0 pwl(0 0 20n {vdd} {t0+24.7n} {vdd} {t0+24.8n} 0)
xsample_p inp sample top_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsample_n inn sample top_ref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtop top_ref 0 {vcm-40m}

* bottom plates: one step after rising edge 2 for the first decision and one after
* rising edge 3 for the second, as the array moves in the coarse search
vbp bp_src 0 pwl(0 {vcm} {t0+25.5n} {vcm} {t0+25.6n} {vcm+step_first/2}
+ {t0+38n} {vcm+step_first/2} {t0+38.1n} {vcm+step_second/2})
vbn bn_src 0 pwl(0 {vcm} {t0+25.5n} {vcm} {t0+25.6n} {vcm-step_first/2}
+ {t0+38n} {vcm-step_first/2} {t0+38.1n} {vcm-step_second/2})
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
save v(inp) v(inn) v(out)

* Two searches run side by side: the first decision after the preamplifier turns on
* (falling edge 2) and the next one (falling edge 3). The first two runs check the ends
* of the range, then each run halves both brackets.
* The state lives in shell variables, because every tran opens a new plot and the
* vectors of the last one go out of scope.
set search_range = 20e-3
set first_low = -20e-3
set first_high = 20e-3
set second_low = -20e-3
set second_high = 20e-3
set first_vlow = 0
set first_vhigh = 0
set second_vlow = 0
set second_vhigh = 0
set ends_ok = 1

foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  if $run eq 0
    let first = -$search_range
    let second = -$search_range
  else
    if $run eq 1
      let first = $search_range
      let second = $search_range
    else
      let first = ($first_low + $first_high)/2
      let second = ($second_low + $second_high)/2
    end
  end
  set first_now = "$&first"
  set second_now = "$&second"
  alterparam step_first = $first_now
  alterparam step_second = $second_now
  reset
  tran 10p 81n 0 50p

  meas tran vdd_v find v(vdd) at=70n
  let vdiff = v(inp) - v(inn)
  meas tran first_in find vdiff at=61.1n
  meas tran first_out find v(out) at=67.2n
  meas tran second_in find vdiff at=73.6n
  meas tran second_out find v(out) at=79.7n
  let first_up = first_out gt vdd_v/2
  let second_up = second_out gt vdd_v/2

  if $run eq 0
    if first_up | second_up
      set ends_ok = 0
    end
  end
  if $run eq 1
    if (first_up eq 0) | (second_up eq 0)
      set ends_ok = 0
    end
  end
  if first_up
    set first_high = $first_now
    set first_vhigh = "$&first_in"
  else
    set first_low = $first_now
    set first_vlow = "$&first_in"
  end
  if second_up
    set second_high = $second_now
    set second_vhigh = "$&second_in"
  else
    set second_low = $second_now
    set second_vlow = "$&second_in"
  end
end

* offset: the input between the last inputs that gave each decision
if $ends_ok
  let offset_first_mv = 1e3*($first_vlow + $first_vhigh)/2
  let offset_mv = 1e3*($second_vlow + $second_vhigh)/2
  let resolution_mv = 1e3*max(abs($first_vhigh - $first_vlow), abs($second_vhigh - $second_vlow))
  echo "offset_first_mv = $&offset_first_mv"
  echo "offset_mv = $&offset_mv"
  echo "offset_resolution_mv = $&resolution_mv"
else
  echo "comparator_offset: the offset lies outside the searched range of +-$search_range V"
end
.endc
.end
