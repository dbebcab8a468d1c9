Velqa noise split by device at 2.44 GHz
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source with a noiseless resistor
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0

* power-up
Vpd pdd 0 0

.control
set num_threads=1

* keep every device's noise at the band centre
* The fifth argument makes ngspice keep each device's spectrum. The plot is
* written as an ASCII raw file because its names hold spaces and repeats.
noise v(outp,outn) Vemf lin 1 2.44e9 2.44e9 1
setplot noise1
set filetype=ascii
write noise_split.raw all
.endc
.end
