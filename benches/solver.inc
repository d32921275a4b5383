* solver options shared by every macro testbench
* gmin at 1e-14 in place of 1e-12. The floating gates are held only by junction
* leaks far under a picoamp, and at 1e-12 the Newton tolerance lets them sit up
* to 0.1 mV off Vc, which the trim amplifier's DC gain then amplifies until the
* operating point fails at ff_cold under mismatch.
.option gmin=1e-14
* abstol at 1e-15 to go with it. With the default 1e-12 A a gate node's current
* was met long before its voltage, and fc scattered by about 1% from one Vc step
* to the next at fs, 1.45 V, -20 C, so the Vc search missed its target.
.option abstol=1e-15
