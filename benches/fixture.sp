* le_fixture: transducer source, pin, VDDS bypass and next-stage load

.subckt le_fixture SRC DRV PIN OUT VDDS VDD VSS rs=200
rsource SRC DRV {rs}
ccouple DRV PIN 100n

* pin ESD pair
xesd_up VDD PIN VSS diodevdd_2kv
xesd_down VDD PIN VSS diodevss_2kv

* off-chip VDDS bypass
cbypass VDDS bypass_r 100n
rbypass bypass_r bypass_l 20m
lbypass bypass_l VSS 1n

* next stage: 2 pF and 5 kOhm returned to the quiescent level
cload OUT VSS 2p
rload OUT load_return 5k
creturn load_return VSS 10u
.ends le_fixture
