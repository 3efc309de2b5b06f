* DLL bias settling for the model
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Step the code by eight at 1 ns, as the loop's search does
Vcode5 code5 0 pwl(0 {start5*vdd} 1n {start5*vdd} 1.05n {lock5*vdd})
Vcode4 code4 0 pwl(0 {start4*vdd} 1n {start4*vdd} 1.05n {lock4*vdd})
Vcode3 code3 0 pwl(0 {start3*vdd} 1n {start3*vdd} 1.05n {lock3*vdd})
Vcode2 code2 0 pwl(0 {start2*vdd} 1n {start2*vdd} 1.05n {lock2*vdd})
Vcode1 code1 0 pwl(0 {start1*vdd} 1n {start1*vdd} 1.05n {lock1*vdd})
Vcode0 code0 0 pwl(0 {start0*vdd} 1n {start0*vdd} 1.05n {lock0*vdd})
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Bias load held static: eight deskew lines of eight scale-4 stages, and nine unit stages each in the master and the slave
* Three stages share the 274 units, because one stage that wide lies outside the kit's device bins.
Xbias1 0 bias_out1 vbn vbp vdd 0 delay_stage scale=96
Xbias2 0 bias_out2 vbn vbp vdd 0 delay_stage scale=96
Xbias3 0 bias_out3 vbn vbp vdd 0 delay_stage scale=82

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1
tran 10p 30n 0 50p
set wr_singlescale
set wr_vecnames
wrdata model_dac.dat v(vbn) v(vbp)
.endc
.end
