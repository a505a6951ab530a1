Cadiq counter cosimulation demo

* ============================================================================
* counter_cosim_demo.sp
* One 128 ns window through the cosimulated counter
* ============================================================================

* make cosim writes this copy of benches/cadiq_counter_xspice.inc with $ROOT
* filled in. Run from the project root.
.include build/cosim/cadiq_counter_xspice.inc

.param vdd    = 1.8
.param fclk   = 150e6
.param tedge  = 30p
.param tstart = 50n
.param twin   = 128n

* Supply and stimulus
Vdd    vdd    0 {vdd}
Vclk   clk16  0 PULSE(0 {vdd} 1n {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Vrst   rst_n  0 PWL(0 0 20n 0 20.1n {vdd})
Vwin   window 0 PWL(0 0 {tstart} 0 {tstart + 100p} {vdd}
+                   {tstart + twin} {vdd} {tstart + twin + 100p} 0)

* Counter
Xcounter vdd 0 clk16 rst_n window done pass
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ cnt10 cnt11 cnt12 cnt13 cnt14 cnt15 cnt16 cnt17 cnt18 cnt19
+ cadiq_counter_xspice lim_lo=19 lim_hi=20

.control
set num_threads=1
save done pass cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ cnt10 cnt11 cnt12 cnt13 cnt14 cnt15 cnt16 cnt17 cnt18 cnt19
tran 20p 240n

* Count at done
let count_value = v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9)
+ + 1024*v(cnt10) + 2048*v(cnt11) + 4096*v(cnt12) + 8192*v(cnt13)
+ + 16384*v(cnt14) + 32768*v(cnt15) + 65536*v(cnt16) + 131072*v(cnt17)
+ + 262144*v(cnt18) + 524288*v(cnt19)
let t_done = -1
meas tran t_done WHEN v(done)=0.5 RISE=1
if t_done < 0
  echo "error: done never rose"
  quit 1
end
let t_read = t_done + 1n
meas tran count_read FIND count_value AT=$&t_read
meas tran pass_read FIND v(pass) AT=$&t_read
echo "count = $&count_read"
echo "pass = $&pass_read"
quit 0
.endc
.end
