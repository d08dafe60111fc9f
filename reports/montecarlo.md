# Monte Carlo at the check point, run full-20261220-mc

Every figure below comes from the run named `full-20261220-mc`. It was written by `irva report` from `build/gates/sigma.json`, which `irva library` wrote from the check point records of that run.

Both methods are shown for every side state, kind and edge. The reconstruction's sigma comes from the 7x7 grid of the top pair. The Monte Carlo sigmas come from 200 decks a mode, drawn from a stream of their own. Two-device samples draw the pair, and all-device samples draw every transistor. Each interval is a studentized bootstrap with a fixed seed. T_max is the reconstruction's mean plus 1 sigma. The Monte Carlo failure probabilities are the share of samples above it, with a Clopper-Pearson 95 % interval.

## Gates

| gate | passes | rule |
|---|---|---|
| two-device agreement | 68 of 68 | inside the joint interval at 99.9265 % (68 comparisons) |
| library against all devices | 84 of 84 | entry in [lower / sqrt(2), upper] of the all-device joint interval |
| unseen points, off-grid | 2176 of 2176 | within 5 % or 2 ps of the direct run |
| unseen points, paired | 68 of 68 | every two-device draw within 5 % or 2 ps |

2 reconstructed sigmas lie outside their plain 95 % interval, against 3.4 expected by chance.

The volts that the decks applied, read back from each deck, differ from the Python area law's by at most 9.6e-06 sigma over every draw of the run; ngspice prints them to six digits.

Misses: none.

## Both methods

| cell | state | kind | edge | pair | reconstructed_ps | two_device_ps | two_device_95 | two_device_joint | all_device_ps | all_device_95 | all_device_joint | t_max_ps | p_reconstructed | p_two_device | p_two_device_95 | p_all_device | p_all_device_95 | decks_reconstructed | decks_two_device | decks_all_device | agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | delay | rise | MM2/MM8 | 3.808 | 3.945 | [3.602, 4.363] | [3.354, 4.684] | 3.717 | [3.374, 4.148] | [3.119, 4.506] | 50.19 | 0.1587 | 0.175 | [0.125, 0.235] | 0.14 | [0.0951, 0.196] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | transition | rise | MM2/MM8 | 0.4362 | 0.4331 | [0.3971, 0.4782] | [0.3711, 0.5155] | 0.4337 | [0.3949, 0.4807] | [0.366, 0.5224] | 52.28 | 0.1652 | 0.145 | [0.0993, 0.202] | 0.165 | [0.116, 0.224] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | delay | fall | MM2/MM8 | 3.875 | 3.667 | [3.334, 4.095] | [3.102, 4.463] | 3.694 | [3.37, 4.09] | [3.145, 4.42] | 46.08 | 0.1587 | 0.13 | [0.0867, 0.185] | 0.14 | [0.0951, 0.196] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=0 | transition | fall | MM5/MM6 | 0.2214 | 0.2331 | [0.2127, 0.2569] | [0.1984, 0.2765] | 0.262 | [0.2403, 0.2875] | [0.2238, 0.3069] | 45.67 | 0.1538 | 0.19 | [0.138, 0.251] | 0.24 | [0.183, 0.305] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | delay | rise | MM2/MM4 | 3.827 | 3.879 | [3.536, 4.321] | [3.297, 4.699] | 3.739 | [3.419, 4.144] | [3.187, 4.489] | 53.67 | 0.1588 | 0.145 | [0.0993, 0.202] | 0.185 | [0.134, 0.246] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | transition | rise | MM4/MM8 | 0.5441 | 0.4937 | [0.4484, 0.5477] | [0.4167, 0.5907] | 0.6097 | [0.5469, 0.6984] | [0.504, 0.7857] | 56.76 | 0.1555 | 0.16 | [0.112, 0.218] | 0.145 | [0.0993, 0.202] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | delay | fall | MM2/MM8 | 3.88 | 3.732 | [3.407, 4.149] | [3.19, 4.498] | 3.915 | [3.513, 4.459] | [3.226, 4.996] | 45.33 | 0.1587 | 0.15 | [0.104, 0.207] | 0.175 | [0.125, 0.235] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=0,B2=1 | transition | fall | MM4/MM6 | 0.236 | 0.2416 | [0.2143, 0.2789] | [0.1948, 0.3147] | 0.2718 | [0.246, 0.3058] | [0.2276, 0.3355] | 47.5 | 0.1539 | 0.155 | [0.108, 0.213] | 0.21 | [0.156, 0.273] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | delay | rise | MM2/MM8 | 3.796 | 3.825 | [3.496, 4.22] | [3.257, 4.541] | 3.701 | [3.351, 4.16] | [3.109, 4.556] | 51.52 | 0.1587 | 0.155 | [0.108, 0.213] | 0.175 | [0.125, 0.235] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | transition | rise | MM5/MM8 | 0.5161 | 0.5466 | [0.4945, 0.6155] | [0.4591, 0.672] | 0.5553 | [0.5036, 0.6179] | [0.4669, 0.6713] | 55.7 | 0.1558 | 0.145 | [0.0993, 0.202] | 0.125 | [0.0826, 0.179] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | delay | fall | MM2/MM8 | 3.876 | 3.726 | [3.36, 4.22] | [3.101, 4.719] | 3.833 | [3.5, 4.229] | [3.264, 4.562] | 44.85 | 0.1587 | 0.14 | [0.0951, 0.196] | 0.12 | [0.0784, 0.173] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A1\|A2=1,B1=1,B2=0 | transition | fall | MM5/MM6 | 0.2104 | 0.2066 | [0.1868, 0.2343] | [0.1726, 0.2601] | 0.2485 | [0.2282, 0.2733] | [0.2139, 0.2933] | 45.29 | 0.1538 | 0.165 | [0.116, 0.224] | 0.26 | [0.201, 0.327] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | delay | rise | MM3/MM6 | 3.805 | 3.825 | [3.509, 4.217] | [3.287, 4.547] | 3.938 | [3.588, 4.359] | [3.345, 4.707] | 48.44 | 0.1587 | 0.125 | [0.0826, 0.179] | 0.17 | [0.121, 0.229] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | transition | rise | MM3/MM6 | 0.4286 | 0.3862 | [0.3543, 0.4277] | [0.3332, 0.4601] | 0.4381 | [0.4015, 0.4808] | [0.3757, 0.5131] | 51.42 | 0.166 | 0.16 | [0.112, 0.218] | 0.215 | [0.16, 0.278] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | delay | fall | MM3/MM6 | 3.794 | 3.437 | [3.13, 3.8] | [2.915, 4.086] | 3.968 | [3.603, 4.438] | [3.356, 4.846] | 52.55 | 0.1587 | 0.16 | [0.112, 0.218] | 0.175 | [0.125, 0.235] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=0 | transition | fall | MM3/MM8 | 0.3294 | 0.312 | [0.2866, 0.3417] | [0.267, 0.3647] | 0.4081 | [0.3755, 0.4474] | [0.3513, 0.4771] | 52.24 | 0.1596 | 0.135 | [0.0909, 0.19] | 0.255 | [0.196, 0.321] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | delay | rise | MM3/MM4 | 3.823 | 3.818 | [3.494, 4.222] | [3.264, 4.559] | 3.844 | [3.507, 4.261] | [3.269, 4.638] | 51.89 | 0.1588 | 0.175 | [0.125, 0.235] | 0.15 | [0.104, 0.207] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | transition | rise | MM4/MM6 | 0.5112 | 0.4855 | [0.438, 0.5524] | [0.4059, 0.6143] | 0.6352 | [0.572, 0.7159] | [0.5287, 0.7861] | 55.66 | 0.1553 | 0.125 | [0.0826, 0.179] | 0.175 | [0.125, 0.235] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | delay | fall | MM3/MM6 | 3.799 | 3.619 | [3.316, 3.995] | [3.1, 4.325] | 3.776 | [3.458, 4.184] | [3.244, 4.535] | 51.77 | 0.1587 | 0.18 | [0.129, 0.24] | 0.16 | [0.112, 0.218] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=0,B2=1 | transition | fall | MM3/MM8 | 0.3145 | 0.3102 | [0.2852, 0.3394] | [0.2667, 0.3624] | 0.3876 | [0.3558, 0.4292] | [0.3333, 0.4628] | 54.24 | 0.1592 | 0.11 | [0.0702, 0.162] | 0.205 | [0.151, 0.268] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | delay | rise | MM3/MM6 | 3.794 | 3.938 | [3.598, 4.348] | [3.358, 4.697] | 3.826 | [3.527, 4.183] | [3.314, 4.478] | 49.65 | 0.1587 | 0.16 | [0.112, 0.218] | 0.19 | [0.138, 0.251] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | transition | rise | MM5/MM6 | 0.4854 | 0.4345 | [0.3981, 0.4799] | [0.3723, 0.5163] | 0.5813 | [0.5284, 0.6474] | [0.4905, 0.7038] | 54.61 | 0.1556 | 0.105 | [0.0662, 0.156] | 0.155 | [0.108, 0.213] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | delay | fall | MM3/MM6 | 3.792 | 3.881 | [3.513, 4.331] | [3.256, 4.706] | 3.859 | [3.535, 4.259] | [3.293, 4.579] | 51.1 | 0.1587 | 0.15 | [0.104, 0.207] | 0.155 | [0.108, 0.213] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | A2\|A1=1,B1=1,B2=0 | transition | fall | MM6/MM8 | 0.3007 | 0.2946 | [0.2681, 0.3261] | [0.249, 0.3505] | 0.3793 | [0.3468, 0.4203] | [0.3233, 0.4535] | 51.82 | 0.1601 | 0.15 | [0.104, 0.207] | 0.23 | [0.174, 0.295] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | delay | rise | MM4/MM9 | 3.709 | 3.64 | [3.277, 4.157] | [3.015, 4.626] | 3.552 | [3.204, 3.998] | [2.959, 4.382] | 51.62 | 0.1586 | 0.125 | [0.0826, 0.179] | 0.16 | [0.112, 0.218] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | transition | rise | MM4/MM9 | 0.6816 | 0.7128 | [0.6511, 0.7862] | [0.6077, 0.8455] | 0.7118 | [0.6463, 0.7931] | [0.6019, 0.8584] | 54.81 | 0.1643 | 0.18 | [0.129, 0.24] | 0.115 | [0.0743, 0.168] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | delay | fall | MM4/MM9 | 3.849 | 3.891 | [3.582, 4.272] | [3.368, 4.592] | 3.772 | [3.438, 4.198] | [3.197, 4.547] | 42.67 | 0.1587 | 0.2 | [0.147, 0.262] | 0.105 | [0.0662, 0.156] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=0,B2=1 | transition | fall | MM4/MM7 | 0.2008 | 0.2208 | [0.1994, 0.2515] | [0.1842, 0.2815] | 0.2216 | [0.2006, 0.2497] | [0.1864, 0.2732] | 43.77 | 0.1547 | 0.18 | [0.129, 0.24] | 0.16 | [0.112, 0.218] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | delay | rise | MM4/MM9 | 3.721 | 3.911 | [3.549, 4.383] | [3.271, 4.802] | 3.656 | [3.367, 4.012] | [3.161, 4.29] | 59.41 | 0.1586 | 0.18 | [0.129, 0.24] | 0.195 | [0.142, 0.257] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | transition | rise | MM2/MM9 | 0.6341 | 0.6227 | [0.567, 0.6952] | [0.5273, 0.754] | 0.7675 | [0.7049, 0.8456] | [0.6591, 0.9144] | 63.11 | 0.1585 | 0.17 | [0.121, 0.229] | 0.265 | [0.205, 0.332] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | delay | fall | MM4/MM9 | 3.871 | 4.085 | [3.735, 4.528] | [3.488, 4.881] | 3.836 | [3.458, 4.318] | [3.199, 4.727] | 43.17 | 0.1587 | 0.15 | [0.104, 0.207] | 0.165 | [0.116, 0.224] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=0,A2=1,B2=1 | transition | fall | MM6/MM7 | 0.1948 | 0.2123 | [0.1909, 0.2434] | [0.1753, 0.2721] | 0.2294 | [0.2089, 0.2547] | [0.1946, 0.2763] | 45.96 | 0.1532 | 0.165 | [0.116, 0.224] | 0.2 | [0.147, 0.262] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | delay | rise | MM4/MM9 | 3.689 | 3.93 | [3.569, 4.399] | [3.321, 4.83] | 3.755 | [3.472, 4.089] | [3.274, 4.349] | 56.97 | 0.1586 | 0.165 | [0.116, 0.224] | 0.165 | [0.116, 0.224] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | transition | rise | MM4/MM9 | 0.7214 | 0.6857 | [0.6292, 0.7538] | [0.592, 0.8077] | 0.8628 | [0.7912, 0.9483] | [0.7431, 1.015] | 62.06 | 0.1634 | 0.195 | [0.142, 0.257] | 0.24 | [0.183, 0.305] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | delay | fall | MM4/MM9 | 3.868 | 3.646 | [3.311, 4.049] | [3.073, 4.375] | 3.701 | [3.377, 4.091] | [3.147, 4.408] | 42.69 | 0.1587 | 0.145 | [0.0993, 0.202] | 0.16 | [0.112, 0.218] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B1\|A1=1,A2=0,B2=1 | transition | fall | MM4/MM7 | 0.1899 | 0.1798 | [0.1662, 0.1966] | [0.1569, 0.2093] | 0.1875 | [0.1706, 0.2099] | [0.1586, 0.2317] | 43.73 | 0.1542 | 0.17 | [0.121, 0.229] | 0.185 | [0.134, 0.246] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | delay | rise | MM5/MM7 | 3.703 | 3.809 | [3.428, 4.348] | [3.174, 4.936] | 3.85 | [3.49, 4.348] | [3.246, 4.804] | 49.66 | 0.1586 | 0.14 | [0.0951, 0.196] | 0.15 | [0.104, 0.207] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | transition | rise | MM5/MM7 | 0.6751 | 0.6791 | [0.6233, 0.748] | [0.5834, 0.8065] | 0.6746 | [0.6214, 0.7385] | [0.5866, 0.7885] | 53.87 | 0.1644 | 0.17 | [0.121, 0.229] | 0.17 | [0.121, 0.229] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | delay | fall | MM5/MM7 | 3.754 | 3.885 | [3.543, 4.316] | [3.3, 4.686] | 3.891 | [3.551, 4.321] | [3.321, 4.7] | 48.46 | 0.1586 | 0.175 | [0.125, 0.235] | 0.205 | [0.151, 0.268] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=0,B1=1 | transition | fall | MM5/MM9 | 0.3319 | 0.3269 | [0.3008, 0.3587] | [0.2807, 0.3842] | 0.4098 | [0.3784, 0.4469] | [0.3561, 0.4748] | 50.08 | 0.1601 | 0.19 | [0.138, 0.251] | 0.24 | [0.183, 0.305] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | delay | rise | MM5/MM7 | 3.716 | 3.486 | [3.16, 3.905] | [2.928, 4.26] | 3.734 | [3.4, 4.132] | [3.143, 4.475] | 57.33 | 0.1586 | 0.175 | [0.125, 0.235] | 0.17 | [0.121, 0.229] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | transition | rise | MM2/MM7 | 0.623 | 0.6333 | [0.5708, 0.7452] | [0.5313, 0.8254] | 0.8332 | [0.757, 0.9308] | [0.7029, 1.014] | 61.94 | 0.1586 | 0.165 | [0.116, 0.224] | 0.25 | [0.192, 0.316] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | delay | fall | MM5/MM7 | 3.784 | 3.79 | [3.456, 4.195] | [3.233, 4.515] | 3.728 | [3.385, 4.141] | [3.158, 4.502] | 49.15 | 0.1586 | 0.16 | [0.112, 0.218] | 0.155 | [0.108, 0.213] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=0,A2=1,B1=1 | transition | fall | MM5/MM9 | 0.3182 | 0.3275 | [0.3001, 0.3602] | [0.2801, 0.3873] | 0.422 | [0.3858, 0.4665] | [0.3598, 0.5057] | 52.56 | 0.1602 | 0.165 | [0.116, 0.224] | 0.26 | [0.201, 0.327] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | delay | rise | MM5/MM7 | 3.682 | 3.603 | [3.253, 4.115] | [3.012, 4.555] | 3.493 | [3.234, 3.8] | [3.041, 4.028] | 54.77 | 0.1586 | 0.145 | [0.0993, 0.202] | 0.195 | [0.142, 0.257] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | transition | rise | MM5/MM7 | 0.715 | 0.7228 | [0.6546, 0.821] | [0.6094, 0.9208] | 0.7641 | [0.6976, 0.8418] | [0.6506, 0.9049] | 60.9 | 0.1638 | 0.205 | [0.151, 0.268] | 0.2 | [0.147, 0.262] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | delay | fall | MM5/MM7 | 3.777 | 3.511 | [3.208, 3.868] | [2.991, 4.167] | 4.146 | [3.752, 4.665] | [3.479, 5.171] | 48.46 | 0.1586 | 0.18 | [0.129, 0.24] | 0.15 | [0.104, 0.207] | 65 | 200 | 200 | pass |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | transition | fall | MM5/MM9 | 0.3034 | 0.3061 | [0.279, 0.3445] | [0.2604, 0.378] | 0.3914 | [0.3566, 0.4329] | [0.3316, 0.4642] | 50.06 | 0.1599 | 0.18 | [0.129, 0.24] | 0.22 | [0.165, 0.284] | 65 | 200 | 200 | pass |
| BUFx8_ASAP7_75t_R | A\| | delay | rise | MM1/MM2 | 3.407 | 3.241 | [2.968, 3.575] | [2.769, 3.854] | 3.105 | [2.807, 3.492] | [2.6, 3.848] | 68.59 | 0.1587 | 0.15 | [0.104, 0.207] | 0.125 | [0.0826, 0.179] | 57 | 200 | 200 | pass |
| BUFx8_ASAP7_75t_R | A\| | transition | rise | MM1/MM2 | 0.1117 | 0.1046 | [0.09565, 0.1154] | [0.08951, 0.1237] | 0.1241 | [0.111, 0.1442] | [0.1026, 0.165] | 24.76 | 0.1607 | 0.145 | [0.0993, 0.202] | 0.185 | [0.134, 0.246] | 57 | 200 | 200 | pass |
| BUFx8_ASAP7_75t_R | A\| | delay | fall | MM0/MM3 | 3.367 | 3.382 | [3.079, 3.766] | [2.878, 4.081] | 3.161 | [2.864, 3.553] | [2.655, 3.895] | 74.04 | 0.1587 | 0.17 | [0.121, 0.229] | 0.16 | [0.112, 0.218] | 57 | 200 | 200 | pass |
| BUFx8_ASAP7_75t_R | A\| | transition | fall | MM0/MM3 | 0.07854 | 0.08309 | [0.07617, 0.0913] | [0.0712, 0.09773] | 0.09751 | [0.08759, 0.1118] | [0.08109, 0.1258] | 23.42 | 0.1517 | 0.185 | [0.134, 0.246] | 0.19 | [0.138, 0.251] | 57 | 200 | 200 | pass |
| INVx1_ASAP7_75t_R | A\| | delay | rise | MM0/MM1 | 3.665 | 3.686 | [3.334, 4.136] | [3.107, 4.529] | 3.716 | [3.375, 4.156] | [3.126, 4.551] | 43.09 | 0.1586 | 0.145 | [0.0993, 0.202] | 0.15 | [0.104, 0.207] | 53 | 200 | 200 | pass |
| INVx1_ASAP7_75t_R | A\| | transition | rise | MM0/MM1 | 0.7839 | 0.8013 | [0.7351, 0.8792] | [0.688, 0.9453] | 0.8378 | [0.77, 0.9174] | [0.72, 0.981] | 45.68 | 0.1645 | 0.16 | [0.112, 0.218] | 0.155 | [0.108, 0.213] | 53 | 200 | 200 | pass |
| INVx1_ASAP7_75t_R | A\| | delay | fall | MM0/MM1 | 3.759 | 3.6 | [3.268, 4.06] | [3.037, 4.447] | 4.36 | [3.985, 4.813] | [3.715, 5.182] | 38.9 | 0.1586 | 0.125 | [0.0826, 0.179] | 0.215 | [0.16, 0.278] | 53 | 200 | 200 | pass |
| INVx1_ASAP7_75t_R | A\| | transition | fall | MM0/MM1 | 0.3385 | 0.3477 | [0.3196, 0.382] | [0.2994, 0.4097] | 0.3599 | [0.3315, 0.3935] | [0.3101, 0.4192] | 38.77 | 0.1676 | 0.16 | [0.112, 0.218] | 0.155 | [0.108, 0.213] | 53 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | delay | rise | MM0/MM3 | 4.654 | 4.571 | [4.163, 5.078] | [3.875, 5.542] | 4.72 | [4.318, 5.224] | [4.033, 5.654] | 54.79 | 0.1587 | 0.13 | [0.0867, 0.185] | 0.185 | [0.134, 0.246] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | transition | rise | MM0/MM3 | 0.6478 | 0.6259 | [0.5711, 0.6917] | [0.532, 0.7466] | 0.6973 | [0.6374, 0.767] | [0.5928, 0.8214] | 54.96 | 0.1656 | 0.105 | [0.0662, 0.156] | 0.195 | [0.142, 0.257] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | delay | fall | MM0/MM3 | 3.821 | 3.617 | [3.335, 3.946] | [3.129, 4.203] | 3.983 | [3.63, 4.442] | [3.377, 4.845] | 55.2 | 0.1586 | 0.14 | [0.0951, 0.196] | 0.19 | [0.138, 0.251] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | A\|B=1,C=1 | transition | fall | MM1/MM3 | 0.3831 | 0.3975 | [0.3629, 0.4406] | [0.3395, 0.4752] | 0.524 | [0.4796, 0.5772] | [0.4467, 0.6203] | 60.9 | 0.16 | 0.165 | [0.116, 0.224] | 0.275 | [0.214, 0.342] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | delay | rise | MM1/MM4 | 4.674 | 4.511 | [4.097, 5.113] | [3.801, 5.603] | 4.831 | [4.365, 5.504] | [4.043, 6.093] | 57.18 | 0.1587 | 0.175 | [0.125, 0.235] | 0.21 | [0.156, 0.273] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | transition | rise | MM1/MM4 | 0.6275 | 0.6197 | [0.5604, 0.7011] | [0.5203, 0.7757] | 0.6094 | [0.5533, 0.6784] | [0.5121, 0.7435] | 56.11 | 0.1659 | 0.125 | [0.0826, 0.179] | 0.17 | [0.121, 0.229] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | delay | fall | MM1/MM4 | 3.952 | 4.145 | [3.793, 4.565] | [3.543, 4.91] | 3.941 | [3.539, 4.523] | [3.27, 5.014] | 51.49 | 0.1587 | 0.135 | [0.0909, 0.19] | 0.14 | [0.0951, 0.196] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | transition | fall | MM0/MM2 | 0.2528 | 0.2643 | [0.2412, 0.2933] | [0.2242, 0.3186] | 0.2784 | [0.25, 0.3152] | [0.2304, 0.3504] | 55.11 | 0.1557 | 0.175 | [0.125, 0.235] | 0.16 | [0.112, 0.218] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | delay | rise | MM2/MM5 | 4.7 | 4.397 | [4.016, 4.851] | [3.737, 5.239] | 4.735 | [4.343, 5.227] | [4.051, 5.644] | 59.43 | 0.1587 | 0.135 | [0.0909, 0.19] | 0.18 | [0.129, 0.24] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | transition | rise | MM2/MM5 | 0.5757 | 0.5681 | [0.5218, 0.6265] | [0.4897, 0.6722] | 0.6281 | [0.5775, 0.6876] | [0.5421, 0.7376] | 57.2 | 0.1663 | 0.17 | [0.121, 0.229] | 0.19 | [0.138, 0.251] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | delay | fall | MM0/MM2 | 4.035 | 4.08 | [3.701, 4.584] | [3.439, 5.052] | 3.934 | [3.566, 4.414] | [3.315, 4.834] | 46.23 | 0.1588 | 0.175 | [0.125, 0.235] | 0.145 | [0.0993, 0.202] | 61 | 200 | 200 | pass |
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | transition | fall | MM0/MM1 | 0.3278 | 0.3395 | [0.31, 0.3784] | [0.2881, 0.412] | 0.3479 | [0.309, 0.4056] | [0.2834, 0.4712] | 49.26 | 0.1552 | 0.15 | [0.104, 0.207] | 0.13 | [0.0867, 0.185] | 61 | 200 | 200 | pass |

## Library against all devices

| cell | group | table | state | entry | lower | upper | all_device | passes |
|---|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=1,B2=0 | 3.796 | 2.198 | 4.556 | 3.701 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=1,B2=0 | 3.876 | 2.308 | 4.562 | 3.833 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=1,B2=0 | 0.5161 | 0.3302 | 0.6713 | 0.5553 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=1,B2=0 | 0.2104 | 0.1512 | 0.2933 | 0.2485 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | 3.827 | 2.254 | 4.489 | 3.739 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=1 | 3.88 | 2.281 | 4.996 | 3.915 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | 0.5441 | 0.3564 | 0.7857 | 0.6097 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=1 | 0.236 | 0.1609 | 0.3355 | 0.2718 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=0 | 3.808 | 2.205 | 4.506 | 3.717 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | 3.875 | 2.224 | 4.42 | 3.694 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=0 | 0.4362 | 0.2588 | 0.5224 | 0.4337 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y when (A2 * !B1 * !B2) | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=0 | 0.2214 | 0.1583 | 0.3069 | 0.262 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y | ocv_sigma_cell_rise | A1\|A2=1,B1=0,B2=1 | 3.827 | 2.254 | 4.489 | 3.739 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y | ocv_sigma_cell_fall | A1\|A2=1,B1=0,B2=0 | 3.875 | 2.224 | 4.42 | 3.694 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y | ocv_sigma_rise_transition | A1\|A2=1,B1=0,B2=1 | 0.5441 | 0.3564 | 0.7857 | 0.6097 | True |
| AOI22xp5_ASAP7_75t_R | A1->Y | ocv_sigma_fall_transition | A1\|A2=1,B1=0,B2=0 | 0.2214 | 0.1583 | 0.3069 | 0.262 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=1,B2=0 | 3.794 | 2.343 | 4.478 | 3.826 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=1,B2=0 | 3.792 | 2.328 | 4.579 | 3.859 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=1,B2=0 | 0.4854 | 0.3468 | 0.7038 | 0.5813 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=1,B2=0 | 0.3007 | 0.2286 | 0.4535 | 0.3793 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | 3.823 | 2.312 | 4.638 | 3.844 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=1 | 3.799 | 2.294 | 4.535 | 3.776 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | 0.5112 | 0.3738 | 0.7861 | 0.6352 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=1 | 0.3145 | 0.2357 | 0.4628 | 0.3876 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=0 | 3.805 | 2.365 | 4.707 | 3.938 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | 3.794 | 2.373 | 4.846 | 3.968 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=0 | 0.4286 | 0.2656 | 0.5131 | 0.4381 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y when (A1 * !B1 * !B2) | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=0 | 0.3294 | 0.2484 | 0.4771 | 0.4081 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y | ocv_sigma_cell_rise | A2\|A1=1,B1=0,B2=1 | 3.823 | 2.312 | 4.638 | 3.844 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y | ocv_sigma_cell_fall | A2\|A1=1,B1=0,B2=0 | 3.794 | 2.373 | 4.846 | 3.968 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y | ocv_sigma_rise_transition | A2\|A1=1,B1=0,B2=1 | 0.5112 | 0.3738 | 0.7861 | 0.6352 | True |
| AOI22xp5_ASAP7_75t_R | A2->Y | ocv_sigma_fall_transition | A2\|A1=1,B1=0,B2=0 | 0.3294 | 0.2484 | 0.4771 | 0.4081 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=1,A2=0,B2=1 | 3.689 | 2.315 | 4.349 | 3.755 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=1,A2=0,B2=1 | 3.868 | 2.225 | 4.408 | 3.701 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=1,A2=0,B2=1 | 0.7214 | 0.5254 | 1.015 | 0.8628 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=1,A2=0,B2=1 | 0.1899 | 0.1121 | 0.2317 | 0.1875 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | 3.721 | 2.235 | 4.29 | 3.656 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | 3.871 | 2.262 | 4.727 | 3.836 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | 0.6341 | 0.4661 | 0.9144 | 0.7675 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | 0.1948 | 0.1376 | 0.2763 | 0.2294 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_rise | B1\|A1=0,A2=0,B2=1 | 3.709 | 2.092 | 4.382 | 3.552 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_cell_fall | B1\|A1=0,A2=0,B2=1 | 3.849 | 2.261 | 4.547 | 3.772 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_rise_transition | B1\|A1=0,A2=0,B2=1 | 0.6816 | 0.4256 | 0.8584 | 0.7118 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y when (!A1 * !A2 * B2) | ocv_sigma_fall_transition | B1\|A1=0,A2=0,B2=1 | 0.2008 | 0.1318 | 0.2732 | 0.2216 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_cell_rise | B1\|A1=0,A2=1,B2=1 | 3.721 | 2.235 | 4.29 | 3.656 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_cell_fall | B1\|A1=0,A2=1,B2=1 | 3.871 | 2.262 | 4.727 | 3.836 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_rise_transition | B1\|A1=0,A2=1,B2=1 | 0.6341 | 0.4661 | 0.9144 | 0.7675 | True |
| AOI22xp5_ASAP7_75t_R | B1->Y | ocv_sigma_fall_transition | B1\|A1=0,A2=1,B2=1 | 0.1948 | 0.1376 | 0.2763 | 0.2294 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=1,A2=0,B1=1 | 3.682 | 2.15 | 4.028 | 3.493 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=1,A2=0,B1=1 | 3.777 | 2.46 | 5.171 | 4.146 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=1,A2=0,B1=1 | 0.715 | 0.46 | 0.9049 | 0.7641 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=1,A2=0,B1=1 | 0.3034 | 0.2345 | 0.4642 | 0.3914 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | 3.716 | 2.222 | 4.475 | 3.734 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | 3.784 | 2.233 | 4.502 | 3.728 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | 0.623 | 0.4971 | 1.014 | 0.8332 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | 0.3182 | 0.2544 | 0.5057 | 0.422 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_rise | B2\|A1=0,A2=0,B1=1 | 3.703 | 2.295 | 4.804 | 3.85 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_cell_fall | B2\|A1=0,A2=0,B1=1 | 3.754 | 2.348 | 4.7 | 3.891 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_rise_transition | B2\|A1=0,A2=0,B1=1 | 0.6751 | 0.4148 | 0.7885 | 0.6746 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y when (!A1 * !A2 * B1) | ocv_sigma_fall_transition | B2\|A1=0,A2=0,B1=1 | 0.3319 | 0.2518 | 0.4748 | 0.4098 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_cell_rise | B2\|A1=0,A2=1,B1=1 | 3.716 | 2.222 | 4.475 | 3.734 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_cell_fall | B2\|A1=0,A2=1,B1=1 | 3.784 | 2.233 | 4.502 | 3.728 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_rise_transition | B2\|A1=0,A2=1,B1=1 | 0.623 | 0.4971 | 1.014 | 0.8332 | True |
| AOI22xp5_ASAP7_75t_R | B2->Y | ocv_sigma_fall_transition | B2\|A1=0,A2=1,B1=1 | 0.3182 | 0.2544 | 0.5057 | 0.422 | True |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\| | 3.407 | 1.839 | 3.848 | 3.105 | True |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\| | 3.367 | 1.877 | 3.895 | 3.161 | True |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\| | 0.1117 | 0.07258 | 0.165 | 0.1241 | True |
| BUFx8_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\| | 0.07854 | 0.05734 | 0.1258 | 0.09751 | True |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\| | 3.665 | 2.211 | 4.551 | 3.716 | True |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\| | 3.759 | 2.627 | 5.182 | 4.36 | True |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\| | 0.7839 | 0.5091 | 0.981 | 0.8378 | True |
| INVx1_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\| | 0.3385 | 0.2193 | 0.4192 | 0.3599 | True |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_cell_rise | A\|B=1,C=1 | 4.654 | 2.852 | 5.654 | 4.72 | True |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_cell_fall | A\|B=1,C=1 | 3.821 | 2.388 | 4.845 | 3.983 | True |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_rise_transition | A\|B=1,C=1 | 0.6478 | 0.4192 | 0.8214 | 0.6973 | True |
| NAND3xp33_ASAP7_75t_R | A->Y | ocv_sigma_fall_transition | A\|B=1,C=1 | 0.3831 | 0.3159 | 0.6203 | 0.524 | True |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_cell_rise | B\|A=1,C=1 | 4.674 | 2.859 | 6.093 | 4.831 | True |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_cell_fall | B\|A=1,C=1 | 3.952 | 2.312 | 5.014 | 3.941 | True |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_rise_transition | B\|A=1,C=1 | 0.6275 | 0.3621 | 0.7435 | 0.6094 | True |
| NAND3xp33_ASAP7_75t_R | B->Y | ocv_sigma_fall_transition | B\|A=1,C=1 | 0.2528 | 0.1629 | 0.3504 | 0.2784 | True |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_cell_rise | C\|A=1,B=1 | 4.7 | 2.864 | 5.644 | 4.735 | True |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_cell_fall | C\|A=1,B=1 | 4.035 | 2.344 | 4.834 | 3.934 | True |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_rise_transition | C\|A=1,B=1 | 0.5757 | 0.3833 | 0.7376 | 0.6281 | True |
| NAND3xp33_ASAP7_75t_R | C->Y | ocv_sigma_fall_transition | C\|A=1,B=1 | 0.3278 | 0.2004 | 0.4712 | 0.3479 | True |

## Unseen points, worst of each cell

| cell | state | kind | edge | slew_ps | load_ff | sigmas | surface | direct | error_ps | error_pct | excess |
|---|---|---|---|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | C\|A=1,B=1 | transition | rise | 160 | 1.44 | [-5.0, 5.0] | 57.13 | 57.05 | 0.08297 | 0.1454 | 0.02909 |
| INVx1_ASAP7_75t_R | A\| | transition | fall | 10 | 1.44 | [-3.0, -1.0] | 11.4 | 11.36 | 0.03997 | 0.3518 | 0.01999 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | transition | rise | 160 | 1.44 | [5.0, -5.0] | 60.16 | 60.21 | -0.0542 | -0.09002 | 0.018 |
| BUFx8_ASAP7_75t_R | A\| | transition | fall | 160 | 11.52 | [-5.0, -5.0] | 22.71 | 22.75 | -0.03487 | -0.1533 | 0.01743 |

| cell | state | measure | worst_surface | worst_direct | worst_error_ps | worst_error_pct | worst_excess |
|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_R | A\| | transition_fall | 23.28 | 23.26 | 0.02285 | 0.09825 | 0.01142 |
| INVx1_ASAP7_75t_R | A\| | transition_fall | 38.03 | 38.01 | 0.01968 | 0.05178 | 0.00984 |
| AOI22xp5_ASAP7_75t_R | B2\|A1=1,A2=0,B1=1 | transition_fall | 50 | 49.98 | 0.01493 | 0.02986 | 0.005973 |
| NAND3xp33_ASAP7_75t_R | B\|A=1,C=1 | transition_rise | 53.99 | 53.98 | 0.01168 | 0.02164 | 0.004328 |
