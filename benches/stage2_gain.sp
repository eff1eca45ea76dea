stage 2 gain from the stage 1 collector into 50 ohm, 9.5 to 10.5 GHz
.include cells/ind_q10.sp
.include cells/bias.sp
.include benches/stages.inc

vin emf 0 dc 0 ac 1
rsource emf rf_in 50
rload rf_out 0 50

.control
ac lin 21 9.5e9 10.5e9
let gain = db(v(rf_out) / v(col1))
let transducer = db(2 * v(rf_out) / v(emf))
meas ac gain_db find gain at=10e9
meas ac gain_min_db min gain from=9.5e9 to=10.5e9
meas ac transducer_min_db min transducer from=9.5e9 to=10.5e9
.endc
.end
