lshv power-up bench: pixel supply current with the core supply absent

.param t_ramp=20n

* SUPPLIES
* vpix ramps at 0.2 us while vdd is still at 0 V. vdd arrives at 3 us, after the measurement.
Vvpix vpix 0 pwl(0 0 0.2u 0 {0.2u + t_ramp} {vpix})
Vvdd vdd 0 pwl(0 0 3u 0 3.1u {vdd})

* INPUTS
* The sequencer's buffers run from vdd, so their outputs are low until vdd arrives. A pulse at
* 4 us shows that both shifters still work once it has.
Vin in_source 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Rrst in_source rst 1k
Rsel in_source sel 1k

* BOTH SHIFTERS OF THE COLUMN
Xshift_rst rst rst_hv vdd vpix 0 lshv
Xshift_sel sel sel_hv vdd vpix 0 lshv

* ROW GATE LOADS
* reset and select gates of one pixel each, plus 10 fF of row wire
Xload_reset 0 rst_hv 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
Xwire_reset rst_hv 0 cparasitic c=10f
Xload_select 0 sel_hv 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Xwire_select sel_hv 0 cparasitic c=10f

.control
set num_threads=1
save rst_hv sel_hv vpix vdd vvpix#branch
set good = 1
foreach ramp 20n 100n
  alterparam t_ramp = $ramp
  reset
  tran 0.1n 6u
  let vpix_level = vpix[length(vpix) - 1]
  let good = $good

  * CURRENT WITH VDD ABSENT
  meas tran i_vpix avg vvpix#branch from=1.5u to=2.9u
  meas tran rst_absent max v(rst_hv) from=1.5u to=2.9u
  meas tran sel_absent max v(sel_hv) from=1.5u to=2.9u

  * BOTH SHIFTERS ONCE VDD HAS ARRIVED
  meas tran rst_high find v(rst_hv) at=4.9u
  meas tran sel_high find v(sel_hv) at=4.9u
  meas tran rst_low find v(rst_hv) at=5.9u
  meas tran sel_low find v(sel_hv) at=5.9u
  if (rst_high < vpix_level - 0.05) | (sel_high < vpix_level - 0.05) | (rst_low > 0.05) | (sel_low > 0.05)
    let good = 0
  end
  let absent = max(rst_absent, sel_absent)
  if absent > 0.05
    let good = 0
  end

  * Each run opens a new plot, so the figures are kept as shell variables.
  let current = abs(i_vpix) * 1e6
  strcmp fast $ramp 20n
  if $fast = 0
    set ipix_ua = $&current
    set out_absent_v = $&absent
  else
    set ipix_slow_ua = $&current
    set out_absent_slow_v = $&absent
  end
  set good = $&good
end

* Print nothing unless both outputs stayed low without vdd and switched once it arrived.
if $good = 1
  echo "ipix_ua = $ipix_ua"
  echo "out_absent_v = $out_absent_v"
  echo "ipix_slow_ua = $ipix_slow_ua"
  echo "out_absent_slow_v = $out_absent_slow_v"
else
  echo "a shifter was not low without vdd or did not switch once vdd arrived, no figure"
end
.endc
.end
