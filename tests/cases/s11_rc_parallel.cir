* 200 Ohm parallel 20 pF at the pin of a 200 Ohm source: worst at the top of the band
vsrc src 0 dc 0 ac 1
rs src drv 200
ccoupling drv pin 100n
rload pin 0 200
cload pin 0 20p
.control
ac dec 20 1e5 1e8
write ac_rc_parallel.raw frequency v(src) v(drv) v(pin)
.endc
.end
