* 50 Ohm in series with 2 nF at the pin of a 50 Ohm source: worst at the bottom of the band
vsrc src 0 dc 0 ac 1
rs src drv 50
ccoupling drv pin 100n
rload pin mid 50
cload mid 0 2n
.control
ac dec 20 1e5 1e8
write ac_rc_series.raw frequency v(src) v(drv) v(pin)
.endc
.end
