Thermal noise of 1 Meg into 1 pF, written by wrdata as the line noise bench writes it
* one-sided density 4kTR / (1 + (2 pi f R C)^2) at 27 C, a pole at 159 kHz
.temp 27
vin in 0 dc 0 ac 1
rload in out 1meg
cload out 0 1p
.control
set num_threads=1
noise v(out) vin dec 10 1e4 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
