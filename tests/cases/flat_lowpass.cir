* A 10 MHz RC low-pass swept as the ac bench sweeps: the gain falls to the band's top, so the
* largest deviation from its 5 MHz value is at 20 MHz, 10 log10((1 + 4) / (1 + 0.25)) dB
vpin pin 0 dc 0 ac 1
r1 pin out 1k
c1 out 0 {1 / (2 * 3.14159265358979 * 1k * 10e6)}
.control
ac dec 40 1e6 20e6
write ac_lowpass.raw v(pin) v(out)
.endc
.end
