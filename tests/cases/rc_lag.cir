* RC low-pass at its corner frequency, 45 degree lag and 3 dB loss
.param f_rf = 2.44e9
.param r_series = 100
.param c_shunt = {1 / (2 * 3.14159265358979 * f_rf * r_series)}

vsource in 0 sin(0 0.5 {f_rf})
rseries in out {r_series}
cshunt out 0 {c_shunt}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 10n 0 20p
let vin = v(in)
let vout = v(out)
wrdata rc_lag.dat vin vout
let f_rf = 2.44e9
print f_rf
echo "    amplitude = 0.5 (source, volts)"
.endc
.end
