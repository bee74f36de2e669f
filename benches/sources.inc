* Alpmix bench sources

* Reference current with compliance
* The current falls to zero as the pin nears the supply, as a real mirror output does.
.subckt bench_ibias top pin
bsource top pin i=20u*max(0, min(1, (v(top)-v(pin))/0.1))
.ends bench_ibias
