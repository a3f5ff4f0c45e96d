* square ripple on VDD, 100 mV peak to peak with 1 ns edges about vripple
* The rising edge is centred in the phase of the first search and the falling edge in the
* same phase of the second, ripple_offset after each accepted CLK edge.
.param ripple_low={vripple-0.05} ripple_high={vripple+0.05}
.param ripple_rise={clock1+ripple_offset} ripple_fall={clock2+ripple_offset}
vdd vdd 0 pwl(0 {ripple_low} {ripple_rise-0.5n} {ripple_low} {ripple_rise+0.5n} {ripple_high}
+ {ripple_fall-0.5n} {ripple_high} {ripple_fall+0.5n} {ripple_low})
