rodeye-pair whole-circuit trim under trim_ctrl at 1 nA uniform light, with seeded photodiode shot noise

.include include/supply.inc
.include include/dut.inc
.include include/trim_logic.inc

* Shot noise of each photodiode, 2qI at 1 nA, as Gaussian values held for T = 1 us.
* Held values of sigma s have a one-sided density of 2 s^2 T at low frequency, flat to about
* 1/(2T) = 500 kHz, so s = sqrt(qI / T) = 12.66 pA gives 2qI = 3.2e-28 A^2/Hz. That band lies
* far above the receptor's, and each decision sees a new value, held through its evaluation.
* Each source draws its own values from the seeded generator, so the pixels' noise is independent.
inoise_a pd_a 0 dc 0 trrandom(2 1u 0 12.66p 0)
inoise_b pd_b 0 dc 0 trrandom(2 1u 0 12.66p 0)

.include include/trim_run.inc
.end
