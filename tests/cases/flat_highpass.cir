* A 2 MHz RC high-pass swept as the ac bench sweeps: the gain falls to the band's foot, so the
* largest deviation from its 5 MHz value is at 1 MHz, 10 log10((1 + 4) / (1 + 0.16)) dB
vpin pin 0 dc 0 ac 1
c1 pin out {1 / (2 * 3.14159265358979 * 1k * 2e6)}
r1 out 0 1k
.control
ac dec 40 1e6 20e6
write ac_highpass.raw v(pin) v(out)
.endc
.end
