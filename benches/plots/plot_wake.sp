Velqa wake-up waveforms for the datasheet
.include ../harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source at rest
Vemf emf 0 0
Rs emf rfin 50

* pd released at 100 ns
Vpd pdd 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)

.tran 0.5n 1.5u
.control
run
let idd_ma = -i(Vsup)*1e3
let vcm = (v(outp) + v(outn))/2
set wr_singlescale
wrdata $ROOT/build/plots/wake.txt idd_ma vcm v(xdut.fc)
.endc
.end
