* le_fixture: transducer source, pin, VDDS bypass and next-stage load

* RETURN is the far end of the 5 kOhm load, BYPASS the ground end of the VDDS bypass: the
* transient benches drive both from DC sources so that the off-chip capacitors start at the
* quiescent level
.subckt le_fixture_core SRC DRV PIN OUT VDDS VDD VSS RETURN BYPASS rs=200
rsource SRC DRV {rs}
ccouple DRV PIN 100n

* pin ESD pair
xesd_up VDD PIN VSS diodevdd_2kv
xesd_down VDD PIN VSS diodevss_2kv

* off-chip VDDS bypass
cbypass VDDS bypass_r 100n
rbypass bypass_r bypass_l 20m
lbypass bypass_l BYPASS 1n

* next stage: 2 pF and 5 kOhm returned to the quiescent level
cload OUT VSS 2p
rload OUT RETURN 5k
.ends le_fixture_core

* small-signal benches: the return through 10 uF, at DC the quiescent level
.subckt le_fixture SRC DRV PIN OUT VDDS VDD VSS rs=200
xcore SRC DRV PIN OUT VDDS VDD VSS load_return VSS le_fixture_core rs={rs}
creturn load_return VSS 10u
.ends le_fixture
