* square ripple on VDD, 100 mV peak to peak with 1 ns edges about vripple
* The rising edge is centred in the phase of the first search, which runs at the low level,
* and the falling edge in the same phase of the second, which runs at the high level, so
* each has its own offset after its accepted CLK edge.
.param ripple_low={vripple-0.05} ripple_high={vripple+0.05}
.param ripple_rise={clock1+ripple_rise_offset} ripple_fall={clock2+ripple_fall_offset}
vdd vdd 0 pwl(0 {ripple_low} {ripple_rise-0.5n} {ripple_low} {ripple_rise+0.5n} {ripple_high}
+ {ripple_fall-0.5n} {ripple_high} {ripple_fall+0.5n} {ripple_low})
