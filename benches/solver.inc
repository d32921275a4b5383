* solver options shared by every macro testbench
* gmin at 1e-14 in place of 1e-12. The floating gates are held only by junction
* leaks far under a picoamp, and at 1e-12 the Newton tolerance lets them sit up
* to 0.1 mV off Vc, which the trim amplifier's DC gain then amplifies until the
* operating point fails at ff_cold under mismatch.
.option gmin=1e-14
