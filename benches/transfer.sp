Furca transfer at 125 nA and 875 nA, one wake, the input stepped between the first and the third word
.include $ROOT/benches/system.inc

* The step follows the edge that closes the first word's window, and the third word's window opens at
* the next edge, so each word sees one input but for the first sample of the third, which weighs 1/4096.
iphoto iin 0 pwl(0 125n 26.4u 125n 26.5u 875n)
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 62.3n 125n)
venable enable_source 0 pwl(0 0 500n 0 501n {vdd})

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(vdd) v(strobe) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
tran 1n 42.8u 0 2n
let half = v(vdd)[0] / 2

* first word
meas tran t_word_low when v(strobe)=$&half rise=1
let t_read = t_word_low + 20n
let word_low = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran data_low_$bit find v(d$bit) at=$&t_read
  let word_low = word_low + weight * (data_low_$bit gt half)
  let weight = weight * 2
end

* third word
meas tran t_word_high when v(strobe)=$&half rise=3
let t_read = t_word_high + 20n
let word_high = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran data_high_$bit find v(d$bit) at=$&t_read
  let word_high = word_high + weight * (data_high_$bit gt half)
  let weight = weight * 2
end

let error_low_pct = abs(word_low - 0.125 * 4096) / 4096 * 100
let error_high_pct = abs(word_high - 0.875 * 4096) / 4096 * 100
let worst_error_pct = max(error_low_pct, error_high_pct)
echo "word_low = $&word_low"
echo "word_high = $&word_high"
echo "error_low_pct = $&error_low_pct"
echo "error_high_pct = $&error_high_pct"
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
