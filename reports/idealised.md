# Idealised checks of the analytic core

Written by `python -m quietline` (quietline/idealised.py) in the run `python -m quietline sample` at fac03f3 on 2026-12-19.

Every measured figure comes from an ideal-source ngspice transient of an N = 40 T-ladder bus with
R = 1 kOhm and C = 1 pF. Moments are the integrals of (1 - v/E) and t (1 - v/E) at the victim's far end.

## Gated: moments within 1 %

| case | m0 measured | m0 core | m1 measured | m1 core | worst error |
|---|---|---|---|---|---|
| two same-direction in_phase eta 0.4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2084 | 0.2083 | 0.013% |
| two same-direction in_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8526 | 1.8525 | 0.003% |
| two opposite-end in_phase eta 0.4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2417 | 0.2417 | 0.002% |
| two same-direction in_phase eta 1 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2084 | 0.2083 | 0.012% |
| two same-direction in_phase eta 1 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8525 | 1.8525 | 0.003% |
| two opposite-end in_phase eta 1 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2916 | 0.2917 | 0.009% |
| two same-direction in_phase eta 4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2083 | 0.2083 | 0.004% |
| two same-direction in_phase eta 4 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8525 | 1.8525 | 0.002% |
| two opposite-end in_phase eta 4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.5415 | 0.5417 | 0.035% |
| two same-direction quiet eta 0.4 R_T 0 C_T 0 | 0.7000 | 0.7000 | 0.4417 | 0.4417 | 0.012% |
| two same-direction quiet eta 0.4 R_T 0.5 C_T 0.3 | 1.8500 | 1.8500 | 3.1426 | 3.1425 | 0.004% |
| two opposite-end quiet eta 0.4 R_T 0 C_T 0 | 0.7000 | 0.7000 | 0.4284 | 0.4283 | 0.015% |
| two same-direction quiet eta 1 R_T 0 C_T 0 | 1.0000 | 1.0000 | 1.0418 | 1.0417 | 0.012% |
| two same-direction quiet eta 1 R_T 0.5 C_T 0.3 | 2.4500 | 2.4500 | 6.1278 | 6.1275 | 0.005% |
| two opposite-end quiet eta 1 R_T 0 C_T 0 | 1.0000 | 1.0000 | 0.9585 | 0.9583 | 0.019% |
| two same-direction quiet eta 4 R_T 0 C_T 0 | 2.5000 | 2.5000 | 8.5427 | 8.5417 | 0.012% |
| two same-direction quiet eta 4 R_T 0.5 C_T 0.3 | 5.4500 | 5.4500 | 39.9551 | 39.9525 | 0.007% |
| two opposite-end quiet eta 4 R_T 0 C_T 0 | 2.5000 | 2.5000 | 7.2103 | 7.2083 | 0.027% |
| two same-direction out_phase eta 0.4 R_T 0 C_T 0 | 0.9000 | 0.9000 | 0.6751 | 0.6750 | 0.012% |
| two same-direction out_phase eta 0.4 R_T 0.5 C_T 0.3 | 2.2500 | 2.2500 | 4.4327 | 4.4325 | 0.005% |
| two opposite-end out_phase eta 0.4 R_T 0 C_T 0 | 0.9000 | 0.9000 | 0.6151 | 0.6150 | 0.020% |
| two same-direction out_phase eta 1 R_T 0 C_T 0 | 1.5000 | 1.5000 | 1.8752 | 1.8750 | 0.012% |
| two same-direction out_phase eta 1 R_T 0.5 C_T 0.3 | 3.4500 | 3.4500 | 10.4031 | 10.4025 | 0.006% |
| two opposite-end out_phase eta 1 R_T 0 C_T 0 | 1.5000 | 1.5000 | 1.6254 | 1.6250 | 0.024% |
| two same-direction out_phase eta 4 R_T 0 C_T 0 | 4.5000 | 4.5000 | 16.8771 | 16.8750 | 0.012% |
| two same-direction out_phase eta 4 R_T 0.5 C_T 0.3 | 9.4500 | 9.4500 | 78.0578 | 78.0525 | 0.007% |
| two opposite-end out_phase eta 4 R_T 0 C_T 0 | 4.5000 | 4.5000 | 13.8790 | 13.8750 | 0.029% |
| three same-direction in_phase eta 0.4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2084 | 0.2083 | 0.012% |
| three same-direction in_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8526 | 1.8525 | 0.003% |
| three opposite-end in_phase eta 0.4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2750 | 0.2750 | 0.006% |
| three same-direction in_phase eta 1 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2084 | 0.2083 | 0.011% |
| three same-direction in_phase eta 1 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8525 | 1.8525 | 0.002% |
| three opposite-end in_phase eta 1 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.3749 | 0.3750 | 0.021% |
| three same-direction in_phase eta 4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2083 | 0.2083 | 0.006% |
| three same-direction in_phase eta 4 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8524 | 1.8525 | 0.006% |
| three opposite-end in_phase eta 4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.8746 | 0.8750 | 0.046% |
| three same-direction quiet eta 0.4 R_T 0 C_T 0 | 0.9000 | 0.9000 | 0.7418 | 0.7417 | 0.012% |
| three same-direction quiet eta 0.4 R_T 0.5 C_T 0.3 | 2.2500 | 2.2500 | 4.7127 | 4.7125 | 0.005% |
| three opposite-end quiet eta 0.4 R_T 0 C_T 0 | 0.9000 | 0.9000 | 0.7151 | 0.7150 | 0.015% |
| three same-direction quiet eta 1 R_T 0 C_T 0 | 1.5000 | 1.5000 | 2.2919 | 2.2917 | 0.012% |
| three same-direction quiet eta 1 R_T 0.5 C_T 0.3 | 3.4500 | 3.4500 | 12.1532 | 12.1525 | 0.006% |
| three opposite-end quiet eta 1 R_T 0 C_T 0 | 1.5000 | 1.5000 | 2.1254 | 2.1250 | 0.018% |
| three same-direction quiet eta 4 R_T 0 C_T 0 | 4.5000 | 4.5000 | 23.5445 | 23.5417 | 0.012% |
| three same-direction quiet eta 4 R_T 0.5 C_T 0.3 | 9.4500 | 9.4500 | 106.0600 | 106.0525 | 0.007% |
| three opposite-end quiet eta 4 R_T 0 C_T 0 | 4.5000 | 4.5000 | 20.8797 | 20.8750 | 0.023% |
| three same-direction out_phase eta 0.4 R_T 0 C_T 0 | 1.3000 | 1.3000 | 1.2752 | 1.2750 | 0.013% |
| three same-direction out_phase eta 0.4 R_T 0.5 C_T 0.3 | 3.0500 | 3.0500 | 7.5729 | 7.5725 | 0.005% |
| three opposite-end out_phase eta 0.4 R_T 0 C_T 0 | 1.3000 | 1.3000 | 1.1552 | 1.1550 | 0.021% |
| three same-direction out_phase eta 1 R_T 0 C_T 0 | 2.5000 | 2.5000 | 4.3755 | 4.3750 | 0.012% |
| three same-direction out_phase eta 1 R_T 0.5 C_T 0.3 | 5.4500 | 5.4500 | 22.4538 | 22.4525 | 0.006% |
| three opposite-end out_phase eta 1 R_T 0 C_T 0 | 2.5000 | 2.5000 | 3.8759 | 3.8750 | 0.022% |
| three same-direction out_phase eta 4 R_T 0 C_T 0 | 8.5000 | 8.5000 | 46.8807 | 46.8750 | 0.012% |
| three same-direction out_phase eta 4 R_T 0.5 C_T 0.3 | 17.4500 | 17.4500 | 210.2670 | 210.2525 | 0.007% |
| three opposite-end out_phase eta 4 R_T 0 C_T 0 | 8.5000 | 8.5000 | 40.8847 | 40.8750 | 0.024% |
| ring same-direction in_phase eta 0.4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2084 | 0.2083 | 0.012% |
| ring same-direction in_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8525 | 1.8525 | 0.003% |
| ring opposite-end in_phase eta 0.4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2750 | 0.2750 | 0.006% |
| ring same-direction in_phase eta 1 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2084 | 0.2083 | 0.010% |
| ring same-direction in_phase eta 1 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8525 | 1.8525 | 0.002% |
| ring opposite-end in_phase eta 1 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.3749 | 0.3750 | 0.022% |
| ring same-direction in_phase eta 4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.2083 | 0.2083 | 0.020% |
| ring same-direction in_phase eta 4 R_T 0.5 C_T 0.3 | 1.4500 | 1.4500 | 1.8523 | 1.8525 | 0.012% |
| ring opposite-end in_phase eta 4 R_T 0 C_T 0 | 0.5000 | 0.5000 | 0.8746 | 0.8750 | 0.048% |
| ring same-direction quiet eta 0.4 R_T 0 C_T 0 | 0.9000 | 0.9000 | 0.8084 | 0.8083 | 0.012% |
| ring same-direction quiet eta 0.4 R_T 0.5 C_T 0.3 | 2.2500 | 2.2500 | 4.9927 | 4.9925 | 0.005% |
| ring opposite-end quiet eta 0.4 R_T 0 C_T 0 | 0.9000 | 0.9000 | 0.7551 | 0.7550 | 0.018% |
| ring same-direction quiet eta 1 R_T 0 C_T 0 | 1.5000 | 1.5000 | 2.7087 | 2.7083 | 0.012% |
| ring same-direction quiet eta 1 R_T 0.5 C_T 0.3 | 3.4500 | 3.4500 | 13.9033 | 13.9025 | 0.006% |
| ring opposite-end quiet eta 1 R_T 0 C_T 0 | 1.5000 | 1.5000 | 2.3756 | 2.3750 | 0.023% |
| ring same-direction quiet eta 4 R_T 0 C_T 0 | 4.5000 | 4.5000 | 30.2120 | 30.2083 | 0.012% |
| ring same-direction quiet eta 4 R_T 0.5 C_T 0.3 | 9.4500 | 9.4500 | 134.0620 | 134.0525 | 0.007% |
| ring opposite-end quiet eta 4 R_T 0 C_T 0 | 4.5000 | 4.5000 | 24.8822 | 24.8750 | 0.029% |
| ring same-direction out_phase eta 0.4 R_T 0 C_T 0 | 1.3000 | 1.3000 | 1.4085 | 1.4083 | 0.013% |
| ring same-direction out_phase eta 0.4 R_T 0.5 C_T 0.3 | 3.0500 | 3.0500 | 8.1329 | 8.1325 | 0.005% |
| ring opposite-end out_phase eta 0.4 R_T 0 C_T 0 | 1.3000 | 1.3000 | 1.2353 | 1.2350 | 0.023% |
| ring same-direction out_phase eta 1 R_T 0 C_T 0 | 2.5000 | 2.5000 | 5.2090 | 5.2083 | 0.012% |
| ring same-direction out_phase eta 1 R_T 0.5 C_T 0.3 | 5.4500 | 5.4500 | 25.9541 | 25.9525 | 0.006% |
| ring opposite-end out_phase eta 1 R_T 0 C_T 0 | 2.5000 | 2.5000 | 4.3762 | 4.3750 | 0.027% |
| ring same-direction out_phase eta 4 R_T 0 C_T 0 | 8.5000 | 8.5000 | 60.2157 | 60.2083 | 0.012% |
| ring same-direction out_phase eta 4 R_T 0.5 C_T 0.3 | 17.4500 | 17.4500 | 266.2710 | 266.2525 | 0.007% |
| ring opposite-end out_phase eta 4 R_T 0 C_T 0 | 8.5000 | 8.5000 | 48.8897 | 48.8750 | 0.030% |

## Gated: exact opposite-drive peak within 2 % or 0.005 E

| case | measured v/E | exact v/E | error |
|---|---|---|---|
| two opposite-end glitch eta 0.4 R_T 0 C_T 0 | 0.1476 | 0.1459 | +0.0017 |
| two opposite-end glitch eta 1 R_T 0 C_T 0 | 0.2699 | 0.2679 | +0.0019 |
| two opposite-end glitch eta 4 R_T 0 C_T 0 | 0.5009 | 0.5000 | +0.0009 |
| three opposite-end glitch eta 0.4 R_T 0 C_T 0 | 0.2462 | 0.2437 | +0.0025 |
| three opposite-end glitch eta 1 R_T 0 C_T 0 | 0.4012 | 0.4000 | +0.0012 |
| three opposite-end glitch eta 4 R_T 0 C_T 0 | 0.6353 | 0.6346 | +0.0006 |
| ring opposite-end glitch eta 0.4 R_T 0 C_T 0 | 0.2367 | 0.2344 | +0.0022 |
| ring opposite-end glitch eta 1 R_T 0 C_T 0 | 0.3831 | 0.3820 | +0.0011 |
| ring opposite-end glitch eta 4 R_T 0 C_T 0 | 0.6103 | 0.6096 | +0.0007 |

## Reported: the paper's printed values at eta = 1

| figure | topology | paper | formula | N = 40 ladder | paper against ladder |
|---|---|---|---|---|---|
| opposite-drive peak v/E | two | 0.27 | 0.2679 (exact) | 0.2699 | +0.0001 |
| opposite-drive peak v/E | three | 0.40 | 0.4000 (exact) | 0.4012 | -0.0012 |
| opposite-drive peak v/E | ring | 0.38 | 0.3820 (exact) | 0.3831 | -0.0031 |
| same-direction peak v/E | ring | 0.33 | 0.3333 (equation 15) | 0.3355 | -0.0055 |
| same-direction peak v/E | three | 0.40 | 0.4000 (equation 15) | 0.3970 | +0.0030 |
| same-direction peak v/E | two | 0.25 | 0.2500 (equation 15) | 0.2436 | +0.0064 |
| three-line delay / RC | in-phase | 0.37 | 0.3747 (Pade) | 0.3787 | -0.0087 |
| three-line delay / RC | quiet | 0.98 | 1.0313 (Pade) | 0.9808 | -0.0008 |
| three-line delay / RC | out-phase | 2.00 | 2.0148 (Pade) | 1.9711 | +0.0289 |

## Reported: Pade delay and slope against the ladder

| case | t50 Pade | t50 ladder | error | 20-80 Pade | 20-80 ladder | error | flags |
|---|---|---|---|---|---|---|---|
| ring same-direction in_phase eta 0.4 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5655 | +0.1% | - |
| ring same-direction in_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7522 | +0.2% | - |
| ring same-direction in_phase eta 1 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5654 | +0.1% | - |
| ring same-direction in_phase eta 1 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7521 | +0.2% | - |
| ring same-direction in_phase eta 4 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.0% | 0.5660 | 0.5651 | +0.1% | - |
| ring same-direction in_phase eta 4 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7518 | +0.2% | - |
| ring same-direction quiet eta 0.4 R_T 0 C_T 0 | 0.6244 | 0.6056 | +3.1% | 1.2451 | 1.0798 | +15.3% | - |
| ring same-direction quiet eta 0.4 R_T 0.5 C_T 0.3 | 1.5692 | 1.5411 | +1.8% | 3.0757 | 2.7582 | +11.5% | - |
| ring same-direction quiet eta 1 R_T 0 C_T 0 | 0.9540 | 0.8286 | +15.1% | 2.4669 | 2.0659 | +19.4% | negative d |
| ring same-direction quiet eta 1 R_T 0.5 C_T 0.3 | 2.2263 | 2.0232 | +10.0% | 5.5283 | 4.5229 | +22.2% | negative d |
| ring same-direction quiet eta 4 R_T 0 C_T 0 | 2.5553 | 1.4785 | +72.8% | 8.7859 | 7.6728 | +14.5% | negative d |
| ring same-direction quiet eta 4 R_T 0.5 C_T 0.3 | 5.3469 | 3.4122 | +56.7% | 18.5371 | 15.4227 | +20.2% | negative d |
| ring same-direction out_phase eta 0.4 R_T 0 C_T 0 | 0.9743 | 0.9847 | -1.1% | 1.4715 | 1.4702 | +0.1% | - |
| ring same-direction out_phase eta 0.4 R_T 0.5 C_T 0.3 | 2.2403 | 2.2565 | -0.7% | 3.6580 | 3.6523 | +0.2% | - |
| ring same-direction out_phase eta 1 R_T 0 C_T 0 | 1.8736 | 1.8937 | -1.1% | 2.8298 | 2.8273 | +0.1% | - |
| ring same-direction out_phase eta 1 R_T 0.5 C_T 0.3 | 4.0041 | 4.0325 | -0.7% | 6.5322 | 6.5221 | +0.2% | - |
| ring same-direction out_phase eta 4 R_T 0 C_T 0 | 6.3704 | 6.4387 | -1.1% | 9.6212 | 9.6129 | +0.1% | - |
| ring same-direction out_phase eta 4 R_T 0.5 C_T 0.3 | 12.8166 | 12.9052 | -0.7% | 20.9327 | 20.9003 | +0.2% | - |
| ring opposite-end in_phase eta 0.4 R_T 0 C_T 0 | 0.3319 | 0.3498 | -5.1% | 0.7593 | 0.8420 | -9.8% | negative d |
| ring opposite-end in_phase eta 1 R_T 0 C_T 0 | 0.2830 | 0.2276 | +24.4% | 0.9803 | 0.8980 | +9.2% | negative d |
| ring opposite-end in_phase eta 4 R_T 0 C_T 0 | 0.1242 | 0.0010 | +12815.1% | 1.6979 | 0.5346 | +217.6% | negative d |
| ring opposite-end quiet eta 0.4 R_T 0 C_T 0 | 0.6433 | 0.6387 | +0.7% | 1.1599 | 1.0909 | +6.3% | - |
| ring opposite-end quiet eta 1 R_T 0 C_T 0 | 1.0148 | 0.9723 | +4.4% | 2.1919 | 2.0152 | +8.8% | negative d |
| ring opposite-end quiet eta 4 R_T 0 C_T 0 | 2.8334 | 2.5304 | +12.0% | 7.5295 | 7.0450 | +6.9% | negative d |
| ring opposite-end out_phase eta 0.4 R_T 0 C_T 0 | 1.0290 | 0.9654 | +6.6% | 1.2243 | 1.3059 | -6.2% | - |
| ring opposite-end out_phase eta 1 R_T 0 C_T 0 | 2.0148 | 1.8360 | +9.7% | 2.1919 | 2.4280 | -9.7% | - |
| ring opposite-end out_phase eta 4 R_T 0 C_T 0 | 6.9505 | 6.1804 | +12.5% | 7.0004 | 8.0468 | -13.0% | - |
| three same-direction in_phase eta 0.4 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5655 | +0.1% | - |
| three same-direction in_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7522 | +0.2% | - |
| three same-direction in_phase eta 1 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5654 | +0.1% | - |
| three same-direction in_phase eta 1 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7522 | +0.2% | - |
| three same-direction in_phase eta 4 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5653 | +0.1% | - |
| three same-direction in_phase eta 4 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7519 | +0.2% | - |
| three same-direction quiet eta 0.4 R_T 0 C_T 0 | 0.6482 | 0.6417 | +1.0% | 1.1376 | 1.0629 | +7.0% | - |
| three same-direction quiet eta 0.4 R_T 0.5 C_T 0.3 | 1.6091 | 1.5984 | +0.7% | 2.8955 | 2.7455 | +5.5% | - |
| three same-direction quiet eta 1 R_T 0 C_T 0 | 1.0313 | 0.9808 | +5.1% | 2.1176 | 1.9681 | +7.6% | negative d |
| three same-direction quiet eta 1 R_T 0.5 C_T 0.3 | 2.3694 | 2.2665 | +4.5% | 4.8821 | 4.4515 | +9.7% | negative d |
| three same-direction quiet eta 4 R_T 0 C_T 0 | 2.9105 | 2.7665 | +5.2% | 7.1811 | 7.1480 | +0.5% | negative d |
| three same-direction quiet eta 4 R_T 0.5 C_T 0.3 | 6.0496 | 5.3598 | +12.9% | 15.3624 | 14.5804 | +5.4% | negative d |
| three same-direction out_phase eta 0.4 R_T 0 C_T 0 | 1.0154 | 1.0326 | -1.7% | 1.2856 | 1.3330 | -3.6% | - |
| three same-direction out_phase eta 0.4 R_T 0.5 C_T 0.3 | 2.3083 | 2.3588 | -2.1% | 3.3508 | 3.4707 | -3.5% | - |
| three same-direction out_phase eta 1 R_T 0 C_T 0 | 2.0148 | 1.9711 | +2.2% | 2.1919 | 2.2959 | -4.5% | - |
| three same-direction out_phase eta 1 R_T 0.5 C_T 0.3 | 4.2536 | 4.2975 | -1.0% | 5.4052 | 5.5860 | -3.2% | - |
| three same-direction out_phase eta 4 R_T 0 C_T 0 | 7.0772 | 6.4405 | +9.9% | 6.4280 | 7.3094 | -12.1% | - |
| three same-direction out_phase eta 4 R_T 0.5 C_T 0.3 | 14.1451 | 13.2813 | +6.5% | 14.9310 | 16.0761 | -7.1% | - |
| three opposite-end in_phase eta 0.4 R_T 0 C_T 0 | 0.3319 | 0.3602 | -7.8% | 0.7593 | 0.8335 | -8.9% | negative d |
| three opposite-end in_phase eta 1 R_T 0 C_T 0 | 0.2830 | 0.2498 | +13.3% | 0.9803 | 0.8968 | +9.3% | negative d |
| three opposite-end in_phase eta 4 R_T 0 C_T 0 | 0.1242 | 0.0006 | +20134.0% | 1.6979 | 0.6413 | +164.8% | negative d |
| three opposite-end quiet eta 0.4 R_T 0 C_T 0 | 0.6584 | 0.6604 | -0.3% | 1.0916 | 1.0652 | +2.5% | - |
| three opposite-end quiet eta 1 R_T 0 C_T 0 | 1.0660 | 1.0614 | +0.4% | 1.9605 | 1.9233 | +1.9% | - |
| three opposite-end quiet eta 4 R_T 0 C_T 0 | 3.0772 | 3.1071 | -1.0% | 6.4280 | 6.6343 | -3.1% | negative d |
| three opposite-end out_phase eta 0.4 R_T 0 C_T 0 | 1.0584 | 0.9935 | +6.5% | 1.0916 | 1.2329 | -11.5% | - |
| three opposite-end out_phase eta 1 R_T 0 C_T 0 | 2.1242 | 1.9005 | +11.8% | 1.6979 | 2.1235 | -20.0% | - |
| three opposite-end out_phase eta 4 R_T 0 C_T 0 | 7.5542 | 6.2982 | +19.9% | 4.2728 | 6.4929 | -34.2% | - |
| two same-direction in_phase eta 0.4 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5655 | +0.1% | - |
| two same-direction in_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7522 | +0.2% | - |
| two same-direction in_phase eta 1 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5655 | +0.1% | - |
| two same-direction in_phase eta 1 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7522 | +0.2% | - |
| two same-direction in_phase eta 4 R_T 0 C_T 0 | 0.3747 | 0.3787 | -1.1% | 0.5660 | 0.5654 | +0.1% | - |
| two same-direction in_phase eta 4 R_T 0.5 C_T 0.3 | 1.0616 | 1.0689 | -0.7% | 1.7549 | 1.7521 | +0.2% | - |
| two same-direction quiet eta 0.4 R_T 0 C_T 0 | 0.5076 | 0.5065 | +0.2% | 0.8694 | 0.8073 | +7.7% | - |
| two same-direction quiet eta 0.4 R_T 0.5 C_T 0.3 | 1.3308 | 1.3302 | +0.0% | 2.3455 | 2.2397 | +4.7% | - |
| two same-direction quiet eta 1 R_T 0 C_T 0 | 0.6806 | 0.6488 | +4.9% | 1.4429 | 1.2280 | +17.5% | negative d |
| two same-direction quiet eta 1 R_T 0.5 C_T 0.3 | 1.6827 | 1.6342 | +3.0% | 3.4664 | 3.0298 | +14.4% | negative d |
| two same-direction quiet eta 4 R_T 0 C_T 0 | 1.4900 | 1.0950 | +36.1% | 4.5629 | 3.9193 | +16.4% | negative d |
| two same-direction quiet eta 4 R_T 0.5 C_T 0.3 | 3.2758 | 2.5980 | +26.1% | 9.8224 | 8.0045 | +22.7% | negative d |
| two same-direction out_phase eta 0.4 R_T 0 C_T 0 | 0.6745 | 0.6817 | -1.1% | 1.0187 | 1.0178 | +0.1% | - |
| two same-direction out_phase eta 0.4 R_T 0.5 C_T 0.3 | 1.6516 | 1.6636 | -0.7% | 2.7033 | 2.6991 | +0.2% | - |
| two same-direction out_phase eta 1 R_T 0 C_T 0 | 1.1242 | 1.1362 | -1.1% | 1.6979 | 1.6964 | +0.1% | - |
| two same-direction out_phase eta 1 R_T 0.5 C_T 0.3 | 2.5344 | 2.5527 | -0.7% | 4.1363 | 4.1299 | +0.2% | - |
| two same-direction out_phase eta 4 R_T 0 C_T 0 | 3.3726 | 3.4087 | -1.1% | 5.0936 | 5.0892 | +0.1% | - |
| two same-direction out_phase eta 4 R_T 0.5 C_T 0.3 | 6.9420 | 6.9905 | -0.7% | 11.3306 | 11.3130 | +0.2% | - |
| two opposite-end in_phase eta 0.4 R_T 0 C_T 0 | 0.3518 | 0.3728 | -5.6% | 0.6696 | 0.6750 | -0.8% | - |
| two opposite-end in_phase eta 1 R_T 0 C_T 0 | 0.3228 | 0.3329 | -3.0% | 0.8004 | 0.8579 | -6.7% | negative d |
| two opposite-end in_phase eta 4 R_T 0 C_T 0 | 0.2199 | 0.0221 | +895.9% | 1.2655 | 0.8288 | +52.7% | negative d |
| two opposite-end quiet eta 0.4 R_T 0 C_T 0 | 0.5142 | 0.5165 | -0.5% | 0.8394 | 0.8133 | +3.2% | - |
| two opposite-end quiet eta 1 R_T 0 C_T 0 | 0.7062 | 0.6967 | +1.4% | 1.3273 | 1.2373 | +7.3% | - |
| two opposite-end quiet eta 4 R_T 0 C_T 0 | 1.6231 | 1.4983 | +8.3% | 3.9617 | 3.6654 | +8.1% | negative d |
| two opposite-end out_phase eta 0.4 R_T 0 C_T 0 | 0.7011 | 0.6738 | +4.1% | 0.8984 | 0.9333 | -3.7% | - |
| two opposite-end out_phase eta 1 R_T 0 C_T 0 | 1.1931 | 1.1107 | +7.4% | 1.3863 | 1.4927 | -7.1% | - |
| two opposite-end out_phase eta 4 R_T 0 C_T 0 | 3.6596 | 3.2846 | +11.4% | 3.7965 | 4.3005 | -11.7% | - |

## Reported: same-direction peak formulas against the ladder

| case | equation 14 | equation 15 | N = 40 ladder | equation 14 error |
|---|---|---|---|---|
| ring same-direction glitch eta 0.4 R_T 0 C_T 0 | 0.2178 | 0.2222 | 0.2147 | +0.0031 |
| ring same-direction glitch eta 1 R_T 0 C_T 0 | 0.3440 | 0.3333 | 0.3355 | +0.0085 |
| ring same-direction glitch eta 4 R_T 0 C_T 0 | 0.5070 | 0.4444 | 0.4669 | +0.0400 |
| three same-direction glitch eta 0.4 R_T 0 C_T 0 | 0.2424 | 0.2500 | 0.2393 | +0.0032 |
| three same-direction glitch eta 1 R_T 0 C_T 0 | 0.4051 | 0.4000 | 0.3970 | +0.0081 |
| three same-direction glitch eta 4 R_T 0 C_T 0 | 0.6391 | 0.5714 | 0.5986 | +0.0405 |
| two same-direction glitch eta 0.4 R_T 0 C_T 0 | 0.1371 | 0.1429 | 0.1354 | +0.0016 |
| two same-direction glitch eta 1 R_T 0 C_T 0 | 0.2475 | 0.2500 | 0.2436 | +0.0039 |
| two same-direction glitch eta 4 R_T 0 C_T 0 | 0.4343 | 0.4000 | 0.4148 | +0.0195 |
