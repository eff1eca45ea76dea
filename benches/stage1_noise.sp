stage 1 noise figure at 10 GHz, input match ahead and stage 2 as its load
.include cells/ind_q10.sp
.include cells/bias.sp
.include benches/stages.inc

* silent source and load, the source's 290 K noise being added by the post script
vin src 0 dc 0 ac 1
rsource src rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

.control
noise v(col1) vin lin 3 9.5e9 10.5e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
