# Static phase error with mismatch

The row holds the static phase error to 100 ps with mismatch, at every pump-trim code, over eight fixed-seed samples at each corner.

## Attempt 1: standing currents sized for the pole

The pump mirrors idle at about 2.2 µA each, which puts the lowest pulse-response pole at 52.5 MHz at tt and 42.1 MHz at ss (pfd_pump deck, nominal, in scratch runs with the sign-off models). The idle currents of the up and down output mirrors come from one reference branch and are cascoded on both sides. Nominal static error was 9.6, 3.2 and 23.9 ps at tt, ss and ff in the same runs. With the row's eight mismatch samples at each corner (signoff run of the CI, pfd_pump bench) the error was 18.6 to 880.2 ps at tt, 15.7 to 530.8 ps at ss and 44.0 to 1438.6 ps at ff, with 21 of the 24 samples over 100 ps.

Analysis: the idle current of each output mirror carries σ of 3 to 9% across about six mirror pairs and sources, which gives σ of about 200 nA into vctrl, and 200 nA over 8 µA at trim 0 is 250 ps of static error. For a fixed pole, σ of the idle current grows with the square root of the idle current times the pole, so a 0.45 µA idle gives about 70 nA but a 19 MHz pole. Follower-driven PMOS mirror gates, tried as a way round, rang. Best figure: 1438.6 ps, the worst sample at ff.
