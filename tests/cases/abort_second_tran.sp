* ------------------------------------------------------------------------------------------
* abort_second_tran.sp - second transient aborts, closing marker still written
* ------------------------------------------------------------------------------------------
* The source pulls y up by exp(50 v(y)); 1 mohm to ground holds it near 1 mV, 1 Mohm
* leaves no operating point, so the second transient stops at its initial timepoint
v_in a 0 pwl(0 0 1n 1)
r_in a y 1k
r_hold y 0 1m
b_pull 0 y i = exp(50 * v(y))
c_load y 0 1f

.control
tran 1p 1n
let tend = time[length(time) - 1] * 1e12
echo irna-run tend_ps=$&tend tstop_ps=1000 >> results.txt

alter r_hold = 1meg
tran 1p 1n
echo irna-done >> results.txt

* Exit 0 as a finished run would, so that only the log can tell the abort
quit 0
.endc
.end
