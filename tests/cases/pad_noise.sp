3 dB pad noise figure

* PAD
ra in mid 8.578643763
rb mid 0 141.4213562
rc mid out 8.578643763

* SOURCE AND LOAD
vsrc src 0 dc 0 ac 1
rsource src in 50 noisy=0
rload out 0 50 noisy=0

.temp 27
.noise v(out) vsrc lin 21 6e9 8e9

.control
run
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
