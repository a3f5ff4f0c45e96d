Wicketmatch Sense: energy of the costliest search
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/energy.inc

.control
set num_threads=1
save v(vdd) i(vdd) @r.xdut.rsl[i] @r.xdut.rarray[i] @r.xdut.rctl[i] v(clk) v(xdut.latch)
run

* ENERGY WINDOW
* Searches 2 to 4 each toggle every column. The first only settles the search lines.
let supply = v(vdd)[0]
let vh = 0.5*supply
meas tran window_start when v(clk)=$&vh rise=2
meas tran third_clock when v(clk)=$&vh rise=3
meas tran last_clock when v(clk)=$&vh rise=4
let window_end = 2*last_clock - third_clock
let total_power = -supply*i(vdd)
let key_power = supply*@r.xdut.rsl[i]
let array_power = supply*@r.xdut.rarray[i]
let control_power = supply*@r.xdut.rctl[i]
meas tran total_j integ total_power from=$&window_start to=$&window_end
meas tran key_j integ key_power from=$&window_start to=$&window_end
meas tran array_j integ array_power from=$&window_start to=$&window_end
meas tran control_j integ control_power from=$&window_start to=$&window_end

let searches = 3
let energy_fj_per_bit = 1e15*total_j/(searches*128)
let energy_pj_per_search = 1e12*total_j/searches
let key_share_pct = 100*key_j/total_j
let array_share_pct = 100*array_j/total_j
let control_share_pct = 100*control_j/total_j
echo "energy_fj_per_bit = $&energy_fj_per_bit"
echo "energy_pj_per_search = $&energy_pj_per_search"
echo "search_line_share_pct = $&key_share_pct"
echo "array_share_pct = $&array_share_pct"
echo "control_share_pct = $&control_share_pct"
.endc
.end
