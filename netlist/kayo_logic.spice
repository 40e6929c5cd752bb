* kayo calibration logic

.subckt kayo_logic clk rst_n i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 cal trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim6_0
+ trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2
+ trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim10_0 trim10_1 trim10_2 trim10_3
+ trim10_4 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4
+ trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim15_0
+ trim15_1 trim15_2 trim15_3 trim15_4 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4 trimb2_0 trimb2_1
+ trimb2_2 trimb2_3 trimb2_4 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4 trimb4_0 trimb4_1 trimb4_2
+ trimb4_3 trimb4_4 trimb5_0 trimb5_1 trimb5_2 trimb5_3 trimb5_4 trimb6_0 trimb6_1 trimb6_2 trimb6_3
+ trimb6_4 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4
+ trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4 trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4
+ trimb11_0 trimb11_1 trimb11_2 trimb11_3 trimb11_4 trimb12_0 trimb12_1 trimb12_2 trimb12_3
+ trimb12_4 trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4 trimb14_0 trimb14_1 trimb14_2
+ trimb14_3 trimb14_4 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 ready vdd vss

* Bridge the inputs
* Both thresholds sit at half the supply. A window between them sends X, which Icarus
* takes as two edges (0 to X to 1), so every clock edge would count twice.
ain [ rst_n clk i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 ] [ rst_n_d clk_d i15_d i14_d i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d ] kayo_logic_in
.model kayo_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Run the RTL
* The first node of each list is the top bit of the wrapper's vector, so the order here is
* in = {rst_n, clk, i[15:1]} and out = {ready, cal, trim[74:0], trim_b[74:0]}. The deck defines
* kayo_cal_rtl as a d_cosim model of build/rtl/kayo_cal_cosim.vvp with delay=50p.
alogic [ rst_n_d clk_d i15_d i14_d i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d
+ i1_d ] [ ready_d cal_d trim15_4_d trim15_3_d trim15_2_d trim15_1_d trim15_0_d trim14_4_d
+ trim14_3_d trim14_2_d trim14_1_d trim14_0_d trim13_4_d trim13_3_d trim13_2_d trim13_1_d trim13_0_d
+ trim12_4_d trim12_3_d trim12_2_d trim12_1_d trim12_0_d trim11_4_d trim11_3_d trim11_2_d trim11_1_d
+ trim11_0_d trim10_4_d trim10_3_d trim10_2_d trim10_1_d trim10_0_d trim9_4_d trim9_3_d trim9_2_d
+ trim9_1_d trim9_0_d trim8_4_d trim8_3_d trim8_2_d trim8_1_d trim8_0_d trim7_4_d trim7_3_d
+ trim7_2_d trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d trim6_1_d trim6_0_d trim5_4_d
+ trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_4_d trim4_3_d trim4_2_d trim4_1_d trim4_0_d
+ trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d
+ trim2_0_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trimb15_4_d trimb15_3_d trimb15_2_d
+ trimb15_1_d trimb15_0_d trimb14_4_d trimb14_3_d trimb14_2_d trimb14_1_d trimb14_0_d trimb13_4_d
+ trimb13_3_d trimb13_2_d trimb13_1_d trimb13_0_d trimb12_4_d trimb12_3_d trimb12_2_d trimb12_1_d
+ trimb12_0_d trimb11_4_d trimb11_3_d trimb11_2_d trimb11_1_d trimb11_0_d trimb10_4_d trimb10_3_d
+ trimb10_2_d trimb10_1_d trimb10_0_d trimb9_4_d trimb9_3_d trimb9_2_d trimb9_1_d trimb9_0_d
+ trimb8_4_d trimb8_3_d trimb8_2_d trimb8_1_d trimb8_0_d trimb7_4_d trimb7_3_d trimb7_2_d trimb7_1_d
+ trimb7_0_d trimb6_4_d trimb6_3_d trimb6_2_d trimb6_1_d trimb6_0_d trimb5_4_d trimb5_3_d trimb5_2_d
+ trimb5_1_d trimb5_0_d trimb4_4_d trimb4_3_d trimb4_2_d trimb4_1_d trimb4_0_d trimb3_4_d trimb3_3_d
+ trimb3_2_d trimb3_1_d trimb3_0_d trimb2_4_d trimb2_3_d trimb2_2_d trimb2_1_d trimb2_0_d trimb1_4_d
+ trimb1_3_d trimb1_2_d trimb1_1_d trimb1_0_d ] kayo_cal_rtl

* Bridge the outputs
aout [ ready_d cal_d trim15_4_d trim15_3_d trim15_2_d trim15_1_d trim15_0_d trim14_4_d trim14_3_d
+ trim14_2_d trim14_1_d trim14_0_d trim13_4_d trim13_3_d trim13_2_d trim13_1_d trim13_0_d trim12_4_d
+ trim12_3_d trim12_2_d trim12_1_d trim12_0_d trim11_4_d trim11_3_d trim11_2_d trim11_1_d trim11_0_d
+ trim10_4_d trim10_3_d trim10_2_d trim10_1_d trim10_0_d trim9_4_d trim9_3_d trim9_2_d trim9_1_d
+ trim9_0_d trim8_4_d trim8_3_d trim8_2_d trim8_1_d trim8_0_d trim7_4_d trim7_3_d trim7_2_d
+ trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d trim6_1_d trim6_0_d trim5_4_d trim5_3_d
+ trim5_2_d trim5_1_d trim5_0_d trim4_4_d trim4_3_d trim4_2_d trim4_1_d trim4_0_d trim3_4_d
+ trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trimb15_4_d trimb15_3_d trimb15_2_d trimb15_1_d
+ trimb15_0_d trimb14_4_d trimb14_3_d trimb14_2_d trimb14_1_d trimb14_0_d trimb13_4_d trimb13_3_d
+ trimb13_2_d trimb13_1_d trimb13_0_d trimb12_4_d trimb12_3_d trimb12_2_d trimb12_1_d trimb12_0_d
+ trimb11_4_d trimb11_3_d trimb11_2_d trimb11_1_d trimb11_0_d trimb10_4_d trimb10_3_d trimb10_2_d
+ trimb10_1_d trimb10_0_d trimb9_4_d trimb9_3_d trimb9_2_d trimb9_1_d trimb9_0_d trimb8_4_d
+ trimb8_3_d trimb8_2_d trimb8_1_d trimb8_0_d trimb7_4_d trimb7_3_d trimb7_2_d trimb7_1_d trimb7_0_d
+ trimb6_4_d trimb6_3_d trimb6_2_d trimb6_1_d trimb6_0_d trimb5_4_d trimb5_3_d trimb5_2_d trimb5_1_d
+ trimb5_0_d trimb4_4_d trimb4_3_d trimb4_2_d trimb4_1_d trimb4_0_d trimb3_4_d trimb3_3_d trimb3_2_d
+ trimb3_1_d trimb3_0_d trimb2_4_d trimb2_3_d trimb2_2_d trimb2_1_d trimb2_0_d trimb1_4_d trimb1_3_d
+ trimb1_2_d trimb1_1_d trimb1_0_d ] [ ready_a cal_a trim15_4_a trim15_3_a trim15_2_a trim15_1_a
+ trim15_0_a trim14_4_a trim14_3_a trim14_2_a trim14_1_a trim14_0_a trim13_4_a trim13_3_a trim13_2_a
+ trim13_1_a trim13_0_a trim12_4_a trim12_3_a trim12_2_a trim12_1_a trim12_0_a trim11_4_a trim11_3_a
+ trim11_2_a trim11_1_a trim11_0_a trim10_4_a trim10_3_a trim10_2_a trim10_1_a trim10_0_a trim9_4_a
+ trim9_3_a trim9_2_a trim9_1_a trim9_0_a trim8_4_a trim8_3_a trim8_2_a trim8_1_a trim8_0_a
+ trim7_4_a trim7_3_a trim7_2_a trim7_1_a trim7_0_a trim6_4_a trim6_3_a trim6_2_a trim6_1_a
+ trim6_0_a trim5_4_a trim5_3_a trim5_2_a trim5_1_a trim5_0_a trim4_4_a trim4_3_a trim4_2_a
+ trim4_1_a trim4_0_a trim3_4_a trim3_3_a trim3_2_a trim3_1_a trim3_0_a trim2_4_a trim2_3_a
+ trim2_2_a trim2_1_a trim2_0_a trim1_4_a trim1_3_a trim1_2_a trim1_1_a trim1_0_a trimb15_4_a
+ trimb15_3_a trimb15_2_a trimb15_1_a trimb15_0_a trimb14_4_a trimb14_3_a trimb14_2_a trimb14_1_a
+ trimb14_0_a trimb13_4_a trimb13_3_a trimb13_2_a trimb13_1_a trimb13_0_a trimb12_4_a trimb12_3_a
+ trimb12_2_a trimb12_1_a trimb12_0_a trimb11_4_a trimb11_3_a trimb11_2_a trimb11_1_a trimb11_0_a
+ trimb10_4_a trimb10_3_a trimb10_2_a trimb10_1_a trimb10_0_a trimb9_4_a trimb9_3_a trimb9_2_a
+ trimb9_1_a trimb9_0_a trimb8_4_a trimb8_3_a trimb8_2_a trimb8_1_a trimb8_0_a trimb7_4_a trimb7_3_a
+ trimb7_2_a trimb7_1_a trimb7_0_a trimb6_4_a trimb6_3_a trimb6_2_a trimb6_1_a trimb6_0_a trimb5_4_a
+ trimb5_3_a trimb5_2_a trimb5_1_a trimb5_0_a trimb4_4_a trimb4_3_a trimb4_2_a trimb4_1_a trimb4_0_a
+ trimb3_4_a trimb3_3_a trimb3_2_a trimb3_1_a trimb3_0_a trimb2_4_a trimb2_3_a trimb2_2_a trimb2_1_a
+ trimb2_0_a trimb1_4_a trimb1_3_a trimb1_2_a trimb1_1_a trimb1_0_a ] kayo_logic_out
.model kayo_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Buffer cal and ready
* Kit buffers keep the polarity, so the switches see real edges with the inputs on vin after ready.
xbuf_cal cal cal_a vdd vss sg13g2_buf_1
xbuf_ready ready ready_a vdd vss sg13g2_buf_1

* Drive the trim lines and their complements
* Each trim bit changes only during calibration and sets static switch gates, so a 2 kohm
* source (an estimate of a kit buf_1's output resistance, not simulated) stands for its buffer; seventy-five kit
* buffers cost about a fifth of the simulation time of the long benches.
rdrive_trim1_0 trim1_0 trim1_0_a 2k
rdrive_trim1_1 trim1_1 trim1_1_a 2k
rdrive_trim1_2 trim1_2 trim1_2_a 2k
rdrive_trim1_3 trim1_3 trim1_3_a 2k
rdrive_trim1_4 trim1_4 trim1_4_a 2k
rdrive_trim2_0 trim2_0 trim2_0_a 2k
rdrive_trim2_1 trim2_1 trim2_1_a 2k
rdrive_trim2_2 trim2_2 trim2_2_a 2k
rdrive_trim2_3 trim2_3 trim2_3_a 2k
rdrive_trim2_4 trim2_4 trim2_4_a 2k
rdrive_trim3_0 trim3_0 trim3_0_a 2k
rdrive_trim3_1 trim3_1 trim3_1_a 2k
rdrive_trim3_2 trim3_2 trim3_2_a 2k
rdrive_trim3_3 trim3_3 trim3_3_a 2k
rdrive_trim3_4 trim3_4 trim3_4_a 2k
rdrive_trim4_0 trim4_0 trim4_0_a 2k
rdrive_trim4_1 trim4_1 trim4_1_a 2k
rdrive_trim4_2 trim4_2 trim4_2_a 2k
rdrive_trim4_3 trim4_3 trim4_3_a 2k
rdrive_trim4_4 trim4_4 trim4_4_a 2k
rdrive_trim5_0 trim5_0 trim5_0_a 2k
rdrive_trim5_1 trim5_1 trim5_1_a 2k
rdrive_trim5_2 trim5_2 trim5_2_a 2k
rdrive_trim5_3 trim5_3 trim5_3_a 2k
rdrive_trim5_4 trim5_4 trim5_4_a 2k
rdrive_trim6_0 trim6_0 trim6_0_a 2k
rdrive_trim6_1 trim6_1 trim6_1_a 2k
rdrive_trim6_2 trim6_2 trim6_2_a 2k
rdrive_trim6_3 trim6_3 trim6_3_a 2k
rdrive_trim6_4 trim6_4 trim6_4_a 2k
rdrive_trim7_0 trim7_0 trim7_0_a 2k
rdrive_trim7_1 trim7_1 trim7_1_a 2k
rdrive_trim7_2 trim7_2 trim7_2_a 2k
rdrive_trim7_3 trim7_3 trim7_3_a 2k
rdrive_trim7_4 trim7_4 trim7_4_a 2k
rdrive_trim8_0 trim8_0 trim8_0_a 2k
rdrive_trim8_1 trim8_1 trim8_1_a 2k
rdrive_trim8_2 trim8_2 trim8_2_a 2k
rdrive_trim8_3 trim8_3 trim8_3_a 2k
rdrive_trim8_4 trim8_4 trim8_4_a 2k
rdrive_trim9_0 trim9_0 trim9_0_a 2k
rdrive_trim9_1 trim9_1 trim9_1_a 2k
rdrive_trim9_2 trim9_2 trim9_2_a 2k
rdrive_trim9_3 trim9_3 trim9_3_a 2k
rdrive_trim9_4 trim9_4 trim9_4_a 2k
rdrive_trim10_0 trim10_0 trim10_0_a 2k
rdrive_trim10_1 trim10_1 trim10_1_a 2k
rdrive_trim10_2 trim10_2 trim10_2_a 2k
rdrive_trim10_3 trim10_3 trim10_3_a 2k
rdrive_trim10_4 trim10_4 trim10_4_a 2k
rdrive_trim11_0 trim11_0 trim11_0_a 2k
rdrive_trim11_1 trim11_1 trim11_1_a 2k
rdrive_trim11_2 trim11_2 trim11_2_a 2k
rdrive_trim11_3 trim11_3 trim11_3_a 2k
rdrive_trim11_4 trim11_4 trim11_4_a 2k
rdrive_trim12_0 trim12_0 trim12_0_a 2k
rdrive_trim12_1 trim12_1 trim12_1_a 2k
rdrive_trim12_2 trim12_2 trim12_2_a 2k
rdrive_trim12_3 trim12_3 trim12_3_a 2k
rdrive_trim12_4 trim12_4 trim12_4_a 2k
rdrive_trim13_0 trim13_0 trim13_0_a 2k
rdrive_trim13_1 trim13_1 trim13_1_a 2k
rdrive_trim13_2 trim13_2 trim13_2_a 2k
rdrive_trim13_3 trim13_3 trim13_3_a 2k
rdrive_trim13_4 trim13_4 trim13_4_a 2k
rdrive_trim14_0 trim14_0 trim14_0_a 2k
rdrive_trim14_1 trim14_1 trim14_1_a 2k
rdrive_trim14_2 trim14_2 trim14_2_a 2k
rdrive_trim14_3 trim14_3 trim14_3_a 2k
rdrive_trim14_4 trim14_4 trim14_4_a 2k
rdrive_trim15_0 trim15_0 trim15_0_a 2k
rdrive_trim15_1 trim15_1 trim15_1_a 2k
rdrive_trim15_2 trim15_2 trim15_2_a 2k
rdrive_trim15_3 trim15_3 trim15_3_a 2k
rdrive_trim15_4 trim15_4 trim15_4_a 2k
rdrive_trimb1_0 trimb1_0 trimb1_0_a 2k
rdrive_trimb1_1 trimb1_1 trimb1_1_a 2k
rdrive_trimb1_2 trimb1_2 trimb1_2_a 2k
rdrive_trimb1_3 trimb1_3 trimb1_3_a 2k
rdrive_trimb1_4 trimb1_4 trimb1_4_a 2k
rdrive_trimb2_0 trimb2_0 trimb2_0_a 2k
rdrive_trimb2_1 trimb2_1 trimb2_1_a 2k
rdrive_trimb2_2 trimb2_2 trimb2_2_a 2k
rdrive_trimb2_3 trimb2_3 trimb2_3_a 2k
rdrive_trimb2_4 trimb2_4 trimb2_4_a 2k
rdrive_trimb3_0 trimb3_0 trimb3_0_a 2k
rdrive_trimb3_1 trimb3_1 trimb3_1_a 2k
rdrive_trimb3_2 trimb3_2 trimb3_2_a 2k
rdrive_trimb3_3 trimb3_3 trimb3_3_a 2k
rdrive_trimb3_4 trimb3_4 trimb3_4_a 2k
rdrive_trimb4_0 trimb4_0 trimb4_0_a 2k
rdrive_trimb4_1 trimb4_1 trimb4_1_a 2k
rdrive_trimb4_2 trimb4_2 trimb4_2_a 2k
rdrive_trimb4_3 trimb4_3 trimb4_3_a 2k
rdrive_trimb4_4 trimb4_4 trimb4_4_a 2k
rdrive_trimb5_0 trimb5_0 trimb5_0_a 2k
rdrive_trimb5_1 trimb5_1 trimb5_1_a 2k
rdrive_trimb5_2 trimb5_2 trimb5_2_a 2k
rdrive_trimb5_3 trimb5_3 trimb5_3_a 2k
rdrive_trimb5_4 trimb5_4 trimb5_4_a 2k
rdrive_trimb6_0 trimb6_0 trimb6_0_a 2k
rdrive_trimb6_1 trimb6_1 trimb6_1_a 2k
rdrive_trimb6_2 trimb6_2 trimb6_2_a 2k
rdrive_trimb6_3 trimb6_3 trimb6_3_a 2k
rdrive_trimb6_4 trimb6_4 trimb6_4_a 2k
rdrive_trimb7_0 trimb7_0 trimb7_0_a 2k
rdrive_trimb7_1 trimb7_1 trimb7_1_a 2k
rdrive_trimb7_2 trimb7_2 trimb7_2_a 2k
rdrive_trimb7_3 trimb7_3 trimb7_3_a 2k
rdrive_trimb7_4 trimb7_4 trimb7_4_a 2k
rdrive_trimb8_0 trimb8_0 trimb8_0_a 2k
rdrive_trimb8_1 trimb8_1 trimb8_1_a 2k
rdrive_trimb8_2 trimb8_2 trimb8_2_a 2k
rdrive_trimb8_3 trimb8_3 trimb8_3_a 2k
rdrive_trimb8_4 trimb8_4 trimb8_4_a 2k
rdrive_trimb9_0 trimb9_0 trimb9_0_a 2k
rdrive_trimb9_1 trimb9_1 trimb9_1_a 2k
rdrive_trimb9_2 trimb9_2 trimb9_2_a 2k
rdrive_trimb9_3 trimb9_3 trimb9_3_a 2k
rdrive_trimb9_4 trimb9_4 trimb9_4_a 2k
rdrive_trimb10_0 trimb10_0 trimb10_0_a 2k
rdrive_trimb10_1 trimb10_1 trimb10_1_a 2k
rdrive_trimb10_2 trimb10_2 trimb10_2_a 2k
rdrive_trimb10_3 trimb10_3 trimb10_3_a 2k
rdrive_trimb10_4 trimb10_4 trimb10_4_a 2k
rdrive_trimb11_0 trimb11_0 trimb11_0_a 2k
rdrive_trimb11_1 trimb11_1 trimb11_1_a 2k
rdrive_trimb11_2 trimb11_2 trimb11_2_a 2k
rdrive_trimb11_3 trimb11_3 trimb11_3_a 2k
rdrive_trimb11_4 trimb11_4 trimb11_4_a 2k
rdrive_trimb12_0 trimb12_0 trimb12_0_a 2k
rdrive_trimb12_1 trimb12_1 trimb12_1_a 2k
rdrive_trimb12_2 trimb12_2 trimb12_2_a 2k
rdrive_trimb12_3 trimb12_3 trimb12_3_a 2k
rdrive_trimb12_4 trimb12_4 trimb12_4_a 2k
rdrive_trimb13_0 trimb13_0 trimb13_0_a 2k
rdrive_trimb13_1 trimb13_1 trimb13_1_a 2k
rdrive_trimb13_2 trimb13_2 trimb13_2_a 2k
rdrive_trimb13_3 trimb13_3 trimb13_3_a 2k
rdrive_trimb13_4 trimb13_4 trimb13_4_a 2k
rdrive_trimb14_0 trimb14_0 trimb14_0_a 2k
rdrive_trimb14_1 trimb14_1 trimb14_1_a 2k
rdrive_trimb14_2 trimb14_2 trimb14_2_a 2k
rdrive_trimb14_3 trimb14_3 trimb14_3_a 2k
rdrive_trimb14_4 trimb14_4 trimb14_4_a 2k
rdrive_trimb15_0 trimb15_0 trimb15_0_a 2k
rdrive_trimb15_1 trimb15_1 trimb15_1_a 2k
rdrive_trimb15_2 trimb15_2 trimb15_2_a 2k
rdrive_trimb15_3 trimb15_3 trimb15_3_a 2k
rdrive_trimb15_4 trimb15_4 trimb15_4_a 2k

.ends kayo_logic
