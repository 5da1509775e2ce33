.subckt averager in out vdd vss

* FIRST SECTION
Xr1 in n1 vss rsil w=0.5u l=71.4u b=9 ; about 10 kohm, so the sense buffer load stays near 40 uW
Xc1 n1 vss cap_cmim w=21.6u l=21.6u ; 0.7 pF, about 7 ns with r1 at typ

* SECOND SECTION
Xr2 n1 n2 vss rsil w=0.5u l=71.4u b=9 ; equal sections, so the ripple term is (w R C)^3
Xc2 n2 vss cap_cmim w=21.6u l=21.6u ; equal to Xc1

* THIRD SECTION
Xr3 n2 out vss rsil w=0.5u l=71.4u b=9 ; equal to Xr1
Xc3 out vss cap_cmim w=21.6u l=21.6u ; comparator gate and kickback are small beside 0.7 pF

.ends averager
