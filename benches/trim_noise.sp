rodeye-pair whole-circuit trim under trim_ctrl at 1 nA uniform light, with seeded photodiode shot noise

.include include/supply.inc
.include include/dut.inc
.include include/trim_logic.inc

* Shot noise of each photodiode, 2qI at 1 nA, as Gaussian values held for T = 5 us.
* Held values of sigma s have a one-sided density of 2 s^2 T at low frequency, flat within 3 dB
* to about 0.44/T = 88 kHz, so s = sqrt(qI / T) = 5.66 pA gives 2qI = 3.2e-28 A^2/Hz. The receptor
* filters it before the buffer, and its band is 1.3 to 1.5 kHz at 100 pA (bandwidth bench; not
* measured at 1 nA). Each decision, 100 us apart, sees new values.
* A 1 us hold gave the same density to 440 kHz but doubled the run's CPU time.
* Each source draws its own values from the seeded generator, so the pixels' noise is independent.
inoise_a pd_a 0 dc 0 trrandom(2 5u 0 5.66p 0)
inoise_b pd_b 0 dc 0 trrandom(2 5u 0 5.66p 0)

.include include/trim_run.inc
.end
