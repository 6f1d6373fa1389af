* ptrim search, included ahead of a shape testbench's own control block
* Every shape testbench delivers its charge at 20 us through vdrive. Each code
* gets a transient up to 2.6 us past that, and the code whose shaper peak comes
* nearest 1.05 us after the charge is kept for the rest of the run, with the
* run's mismatch unchanged.

.control
set trim_best_code = 1
set trim_best_error = 1
foreach code 0 1 2 3
  alterparam ptrim = $code
  reset
  save v(shaper_out)
  tran 20n 22.6u 0 20n
  let trim_slope = deriv(v(shaper_out))
  meas tran trim_peak when trim_slope=0 fall=1 from=20.3u
  meas tran trim_top max v(shaper_out) from=20u to=22.6u
  meas tran trim_base find v(shaper_out) at=19.9u
  let trim_error = abs(trim_peak - 21.05u)
  if trim_error < $trim_best_error
    set trim_best_error = $&trim_error
    set trim_best_code = $code
    let trim_best_peaking = (trim_peak - 20u)*1e6
    set trim_best_peaking_us = $&trim_best_peaking
    let trim_best_amplitude = trim_top - trim_base
    set trim_best_amplitude_v = $&trim_best_amplitude
  end
end
alterparam ptrim = $trim_best_code
reset
echo "ptrim_code = $trim_best_code"
echo "ptrim_search_peaking_us = $trim_best_peaking_us"
.endc
