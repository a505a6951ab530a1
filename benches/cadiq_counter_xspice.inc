* ============================================================================
* cadiq_counter_xspice.inc
* Test-mode counter in d_cosim behind analog bridges
* ============================================================================

.subckt cadiq_counter_xspice VDD VSS CLK16 RST_N WINDOW DONE PASS
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9
+ CNT10 CNT11 CNT12 CNT13 CNT14 CNT15 CNT16 CNT17 CNT18 CNT19
+ lim_lo=0 lim_hi=1048575

* Clock pin load
* The bridge has no input capacitance. 1.8 fF is the CLK pin of a
* sky130_fd_sc_hd__dfrtp_1 at tt.
Cclk16 CLK16 VSS 1.8f

* Limit words
* The tester holds these pins static, so each bit is a DC level from the
* subcircuit parameters.
Vlim_lo0    lim_lo0   VSS {vdd*(floor(lim_lo/1) - 2*floor(lim_lo/2))}
Vlim_lo1    lim_lo1   VSS {vdd*(floor(lim_lo/2) - 2*floor(lim_lo/4))}
Vlim_lo2    lim_lo2   VSS {vdd*(floor(lim_lo/4) - 2*floor(lim_lo/8))}
Vlim_lo3    lim_lo3   VSS {vdd*(floor(lim_lo/8) - 2*floor(lim_lo/16))}
Vlim_lo4    lim_lo4   VSS {vdd*(floor(lim_lo/16) - 2*floor(lim_lo/32))}
Vlim_lo5    lim_lo5   VSS {vdd*(floor(lim_lo/32) - 2*floor(lim_lo/64))}
Vlim_lo6    lim_lo6   VSS {vdd*(floor(lim_lo/64) - 2*floor(lim_lo/128))}
Vlim_lo7    lim_lo7   VSS {vdd*(floor(lim_lo/128) - 2*floor(lim_lo/256))}
Vlim_lo8    lim_lo8   VSS {vdd*(floor(lim_lo/256) - 2*floor(lim_lo/512))}
Vlim_lo9    lim_lo9   VSS {vdd*(floor(lim_lo/512) - 2*floor(lim_lo/1024))}
Vlim_lo10   lim_lo10  VSS {vdd*(floor(lim_lo/1024) - 2*floor(lim_lo/2048))}
Vlim_lo11   lim_lo11  VSS {vdd*(floor(lim_lo/2048) - 2*floor(lim_lo/4096))}
Vlim_lo12   lim_lo12  VSS {vdd*(floor(lim_lo/4096) - 2*floor(lim_lo/8192))}
Vlim_lo13   lim_lo13  VSS {vdd*(floor(lim_lo/8192) - 2*floor(lim_lo/16384))}
Vlim_lo14   lim_lo14  VSS {vdd*(floor(lim_lo/16384) - 2*floor(lim_lo/32768))}
Vlim_lo15   lim_lo15  VSS {vdd*(floor(lim_lo/32768) - 2*floor(lim_lo/65536))}
Vlim_lo16   lim_lo16  VSS {vdd*(floor(lim_lo/65536) - 2*floor(lim_lo/131072))}
Vlim_lo17   lim_lo17  VSS {vdd*(floor(lim_lo/131072) - 2*floor(lim_lo/262144))}
Vlim_lo18   lim_lo18  VSS {vdd*(floor(lim_lo/262144) - 2*floor(lim_lo/524288))}
Vlim_lo19   lim_lo19  VSS {vdd*(floor(lim_lo/524288) - 2*floor(lim_lo/1048576))}

Vlim_hi0    lim_hi0   VSS {vdd*(floor(lim_hi/1) - 2*floor(lim_hi/2))}
Vlim_hi1    lim_hi1   VSS {vdd*(floor(lim_hi/2) - 2*floor(lim_hi/4))}
Vlim_hi2    lim_hi2   VSS {vdd*(floor(lim_hi/4) - 2*floor(lim_hi/8))}
Vlim_hi3    lim_hi3   VSS {vdd*(floor(lim_hi/8) - 2*floor(lim_hi/16))}
Vlim_hi4    lim_hi4   VSS {vdd*(floor(lim_hi/16) - 2*floor(lim_hi/32))}
Vlim_hi5    lim_hi5   VSS {vdd*(floor(lim_hi/32) - 2*floor(lim_hi/64))}
Vlim_hi6    lim_hi6   VSS {vdd*(floor(lim_hi/64) - 2*floor(lim_hi/128))}
Vlim_hi7    lim_hi7   VSS {vdd*(floor(lim_hi/128) - 2*floor(lim_hi/256))}
Vlim_hi8    lim_hi8   VSS {vdd*(floor(lim_hi/256) - 2*floor(lim_hi/512))}
Vlim_hi9    lim_hi9   VSS {vdd*(floor(lim_hi/512) - 2*floor(lim_hi/1024))}
Vlim_hi10   lim_hi10  VSS {vdd*(floor(lim_hi/1024) - 2*floor(lim_hi/2048))}
Vlim_hi11   lim_hi11  VSS {vdd*(floor(lim_hi/2048) - 2*floor(lim_hi/4096))}
Vlim_hi12   lim_hi12  VSS {vdd*(floor(lim_hi/4096) - 2*floor(lim_hi/8192))}
Vlim_hi13   lim_hi13  VSS {vdd*(floor(lim_hi/8192) - 2*floor(lim_hi/16384))}
Vlim_hi14   lim_hi14  VSS {vdd*(floor(lim_hi/16384) - 2*floor(lim_hi/32768))}
Vlim_hi15   lim_hi15  VSS {vdd*(floor(lim_hi/32768) - 2*floor(lim_hi/65536))}
Vlim_hi16   lim_hi16  VSS {vdd*(floor(lim_hi/65536) - 2*floor(lim_hi/131072))}
Vlim_hi17   lim_hi17  VSS {vdd*(floor(lim_hi/131072) - 2*floor(lim_hi/262144))}
Vlim_hi18   lim_hi18  VSS {vdd*(floor(lim_hi/262144) - 2*floor(lim_hi/524288))}
Vlim_hi19   lim_hi19  VSS {vdd*(floor(lim_hi/524288) - 2*floor(lim_hi/1048576))}

* Input bridges
Ain [ CLK16 RST_N WINDOW
+ lim_lo19 lim_lo18 lim_lo17 lim_lo16 lim_lo15 lim_lo14 lim_lo13 lim_lo12 lim_lo11 lim_lo10
+ lim_lo9 lim_lo8 lim_lo7 lim_lo6 lim_lo5 lim_lo4 lim_lo3 lim_lo2 lim_lo1 lim_lo0
+ lim_hi19 lim_hi18 lim_hi17 lim_hi16 lim_hi15 lim_hi14 lim_hi13 lim_hi12 lim_hi11 lim_hi10
+ lim_hi9 lim_hi8 lim_hi7 lim_hi6 lim_hi5 lim_hi4 lim_hi3 lim_hi2 lim_hi1 lim_hi0
+ ] [ clk16_d rst_n_d window_d
+ lim_lo19_d lim_lo18_d lim_lo17_d lim_lo16_d lim_lo15_d lim_lo14_d lim_lo13_d lim_lo12_d lim_lo11_d lim_lo10_d
+ lim_lo9_d lim_lo8_d lim_lo7_d lim_lo6_d lim_lo5_d lim_lo4_d lim_lo3_d lim_lo2_d lim_lo1_d lim_lo0_d
+ lim_hi19_d lim_hi18_d lim_hi17_d lim_hi16_d lim_hi15_d lim_hi14_d lim_hi13_d lim_hi12_d lim_hi11_d lim_hi10_d
+ lim_hi9_d lim_hi8_d lim_hi7_d lim_hi6_d lim_hi5_d lim_hi4_d lim_hi3_d lim_hi2_d lim_hi1_d lim_hi0_d
+ ] cadiq_counter_adc

* Counter
* A library built by vlnggen takes each bracketed list most significant bit
* first, against the packed ports of cadiq_counter_cosim:
*   pins_in[42:0]  = {clk16, rst_n, window, lim_lo[19:0], lim_hi[19:0]}
*   pins_out[21:0] = {done, pass, count[19:0]}
* The stock vlnggen shim misplaces input bits 31 and up, so the library must
* come from make cosim, which builds it with a corrected copy.
Acounter [ clk16_d rst_n_d window_d
+ lim_lo19_d lim_lo18_d lim_lo17_d lim_lo16_d lim_lo15_d lim_lo14_d lim_lo13_d lim_lo12_d lim_lo11_d lim_lo10_d
+ lim_lo9_d lim_lo8_d lim_lo7_d lim_lo6_d lim_lo5_d lim_lo4_d lim_lo3_d lim_lo2_d lim_lo1_d lim_lo0_d
+ lim_hi19_d lim_hi18_d lim_hi17_d lim_hi16_d lim_hi15_d lim_hi14_d lim_hi13_d lim_hi12_d lim_hi11_d lim_hi10_d
+ lim_hi9_d lim_hi8_d lim_hi7_d lim_hi6_d lim_hi5_d lim_hi4_d lim_hi3_d lim_hi2_d lim_hi1_d lim_hi0_d
+ ] [ done_d pass_d
+ cnt19_d cnt18_d cnt17_d cnt16_d cnt15_d cnt14_d cnt13_d cnt12_d cnt11_d cnt10_d
+ cnt9_d cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d
+ ] cadiq_counter_cosim

* Output bridges
Aout [ done_d pass_d
+ cnt19_d cnt18_d cnt17_d cnt16_d cnt15_d cnt14_d cnt13_d cnt12_d cnt11_d cnt10_d
+ cnt9_d cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d
+ ] [ DONE PASS
+ CNT19 CNT18 CNT17 CNT16 CNT15 CNT14 CNT13 CNT12 CNT11 CNT10
+ CNT9 CNT8 CNT7 CNT6 CNT5 CNT4 CNT3 CNT2 CNT1 CNT0
+ ] cadiq_counter_dac

* Bridge and cosimulation models
* The input thresholds follow the vdd parameter of the including deck. The
* outputs are readout levels of 0 and 1 V.
.model cadiq_counter_adc   adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+                          rise_delay=10p fall_delay=10p
.model cadiq_counter_cosim d_cosim simulation="$ROOT/build/cosim/cadiq_counter_cosim.so"
+                          delay=50p
.model cadiq_counter_dac   dac_bridge out_low=0 out_high=1 out_undef=0.5
+                          t_rise=30p t_fall=30p

.ends cadiq_counter_xspice
