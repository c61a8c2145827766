Matched 3 dB resistive pad at 27 C, three frequencies
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 8.578643762690485   $ 50 (sqrt2 - 1)^2 for a power ratio of exactly 2
r2 mid 0 141.4213562373095    $ 100 sqrt2
r3 mid out 8.578643762690485
rl out 0 50 noisy=0
.temp 27

.control
set num_threads=1
noise v(out) vs lin 3 0.5e9 1.5e9
setplot noise1
wrdata pad3db_27c_noise.out onoise_spectrum
ac lin 3 0.5e9 1.5e9
wrdata pad3db_27c_ac.out v(out)
.endc
.end
