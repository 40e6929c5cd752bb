kayo comparator tracking after a full-scale step and of a 93.75 MHz sine, taps 1, 8 and 15

.param lsb={(vreft-vrefb)/16}
.param centre={(vreft+vrefb)/2}
.param amplitude={(vreft-vrefb)/2}
.param tap1={vrefb+lsb}
.param tap8={vrefb+8*lsb}
.param tap15={vrefb+15*lsb}
.param period=5n

* Supplies and two ladders, one for the slices on an ideal source and one for those through 3 kohm
Vdd vdd 0 {vdd}
Vreft vreft 0 {vreft}
Vrefb vrefb 0 {vrefb}
Xladder_ideal vreft vrefb ia1 ia2 ia3 ia4 ia5 ia6 ia7 ia8 ia9 ia10 ia11 ia12 ia13 ia14 ia15 0 kayo_ladder
Xladder_source vreft vrefb sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 0 kayo_ladder

* Clock, 100 ps edges through a kit buffer, rising at 2.5 ns and falling at 5 ns in every period
Vck cksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Xckbuf clk cksrc vdd 0 sg13g2_buf_4

* Input of each tap, stepped as tracking begins: the tap (sampled at 2.5 and 7.5 ns), the top
* reference (12.5 ns), the tap (17.5 ns), the bottom reference (22.5 ns), the tap (27.5 ns), then
* a full-scale 93.75 MHz sine from 30 ns, 15 periods in 32 samples
Vsine sine 0 sin(0 {amplitude} 93.75meg 30n)
Vstep1 drive1 sine pwl(0 {tap1} 10n {tap1} 10.1n {vreft} 15n {vreft} 15.1n {tap1} 20n {tap1} 20.1n {vrefb}
+ 25n {vrefb} 25.1n {tap1} 30n {tap1} 30.1n {centre})
Vstep8 drive8 sine pwl(0 {tap8} 10n {tap8} 10.1n {vreft} 15n {vreft} 15.1n {tap8} 20n {tap8} 20.1n {vrefb}
+ 25n {vrefb} 25.1n {tap8} 30n {tap8} 30.1n {centre})
Vstep15 drive15 sine pwl(0 {tap15} 10n {tap15} 10.1n {vreft} 15n {vreft} 15.1n {tap15} 20n {tap15} 20.1n {vrefb}
+ 25n {vrefb} 25.1n {tap15} 30n {tap15} 30.1n {centre})

* Each drive reaches one slice directly and one through 3 kohm, the share of the 200 ohm
* source that one of fifteen slices sees
Rsource1 drive1 vin1 3k
Rsource8 drive8 vin8 3k
Rsource15 drive15 vin15 3k

* Trim at code 16, conversion mode
Vcal cal 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}

* Complementary trim lines, following the trim sources
Etrimb0 trimb0 0 vdd trim0 1
Etrimb1 trimb1 0 vdd trim1 1
Etrimb2 trimb2 0 vdd trim2 1
Etrimb3 trimb3 0 vdd trim3 1
Etrimb4 trimb4 0 vdd trim4 1

* Slices, q loaded by a kit inverter
Xideal1 drive1 ia1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk qi1 vdd 0 kayo_slice
Xideal8 drive8 ia8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk qi8 vdd 0 kayo_slice
Xideal15 drive15 ia15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk qi15 vdd 0 kayo_slice
Xsource1 vin1 sa1 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk qs1 vdd 0 kayo_slice
Xsource8 vin8 sa8 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk qs8 vdd 0 kayo_slice
Xsource15 vin15 sa15 cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk qs15 vdd 0 kayo_slice
Xloadi1 qib1 qi1 vdd 0 sg13g2_inv_1
Xloadi8 qib8 qi8 vdd 0 sg13g2_inv_1
Xloadi15 qib15 qi15 vdd 0 sg13g2_inv_1
Xloads1 qsb1 qs1 vdd 0 sg13g2_inv_1
Xloads8 qsb8 qs8 vdd 0 sg13g2_inv_1
Xloads15 qsb15 qs15 vdd 0 sg13g2_inv_1

.control
* Forty sampling edges, the last at 197.5 ns
save drive1 drive8 drive15 xideal1.x1.hp xideal1.x1.hn xideal1.x1.ckd xideal8.x1.hp xideal8.x1.hn xideal8.x1.ckd xideal15.x1.hp xideal15.x1.hn xideal15.x1.ckd xsource1.x1.hp xsource1.x1.hn xsource1.x1.ckd xsource8.x1.hp xsource8.x1.hn xsource8.x1.ckd xsource15.x1.hp xsource15.x1.hn xsource15.x1.ckd
tran 10p 199n

* Write the waveforms for tools/tracking_post.tcl
set wr_singlescale
set wr_vecnames
wrdata wave.txt drive1 drive8 drive15 xideal1.x1.hp xideal1.x1.hn xideal1.x1.ckd xideal8.x1.hp xideal8.x1.hn xideal8.x1.ckd xideal15.x1.hp xideal15.x1.hn xideal15.x1.ckd xsource1.x1.hp xsource1.x1.hn xsource1.x1.ckd xsource8.x1.hp xsource8.x1.hn xsource8.x1.ckd xsource15.x1.hp xsource15.x1.hn xsource15.x1.ckd
rusage totalcputime
.endc

.end
