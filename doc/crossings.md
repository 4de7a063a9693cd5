# Crossings

These runs put each block's shortest testbench and the macro's wake bench at the crossings of the
supply, temperature and process ranges, outside the three sign-off corners. The slow and hot, fast and
cold, and fast and hot at low supply points keep the passives of the sign-off corner that they come
from. The last two move the resistors and capacitors against the transistors (slow transistors with
low passives, fast transistors with high passives). `make crossings` writes this page. A run that
failed says so in its row, and its log is in `build/crossings/`.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 85 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_cold_rclow | ss | 1.62 V | -40 C | low |
| fast_hot_rchigh | ff | 1.98 V | 85 C | high |

| Run | Corner | Result | Figures | Command |
|---|---|---|---|---|
| ldo (ldo_stab) | slow_hot | ran | gain0 37.947, gain10k 29.974, gain100k 10.844, fc 4.1426e+05, phase -92.129, z10k 3.1045, z100k 26.809, z300k 58.16, z1meg 91.683, zmax 91.683, zpeak 92.076 | `python3 -m hemp.blocks ldo_stab --corner slow_hot --build build/crossings/blocks` |
| pgcomp (pgcomp_trip) | slow_hot | ran | pgen 1.6979e-08, trise 4.8601e-06, tfall 1.9505e-05, vrise 1.1772, vfall 1.1299, tup 2.2302e-05, tdn 2.36e-05, idd -9.9026e-06 | `python3 -m hemp.blocks pgcomp_trip --corner slow_hot --build build/crossings/blocks` |
| clkgen (tb_clkgen) | slow_hot | ran | fly_rise 1.4466e-09, fly_fall 1.4839e-09, flyn_rise 1.4465e-09, gate_fall 1.176e-09, gate_rise 1.7116e-09, t_cross1 1.6249e-07, t_cross2 1.7257e-07, v_cross1 0.59599, v_cross2 0.61868, a_fly_up50 1.6246e-07, a_gate_dn50 1.6382e-07, a_gate_up50 1.7154e-07, a_fly_dn50 1.7263e-07, a_fly_up90 1.6333e-07, a_gate_dn90 1.6331e-07, a_gate_up90 1.7256e-07, a_fly_dn90 1.7199e-07, an_fly_up50 1.7251e-07, an_gate_dn50 1.7386e-07, an_gate_up50 1.8143e-07, an_fly_dn50 1.8252e-07, b_fly_up50 1.693e-07, b_gate_dn50 1.7065e-07, b_gate_up50 1.7875e-07, b_fly_dn50 1.7984e-07, overlap_time 0, clkseq_delay 2.1524e-10, clkseq_early 0.00080215, first_fly_up 4.2957e-08, first_gate_dn 4.4311e-08, first_gate_up 5.154e-08, first_fly_dn 5.2631e-08, parked_fly_max 2.0187e-06, parked_gate_min 1.62, parked_gaten_min 1.62, parked_bgate_min 1.62, parked_bgaten_min 1.62, i_vdd -0.00071429, i_vpmp -0.0014832, i_fly_load 0.0013951, i_gate_load 0.00065252, cross1 0.51825, cross2 0.53799, nov_a_on 1.3523e-09, nov_a_off 1.0908e-09, nov_a_on90 -2.13e-11, nov_a_off90 -5.763e-10, nov_an_on 1.352e-09, nov_an_off 1.0952e-09, nov_b_on 1.3522e-09, nov_b_off 1.0898e-09, delay_b_rise 6.8318e-09, delay_b_fall 7.2063e-09, nov_first_on 1.3538e-09, nov_first_off 1.0908e-09, vpmp_own 8.8075e-05, vdd_own 6.1773e-05 | `python3 -m hemp.blocks tb_clkgen --corner slow_hot --build build/crossings/blocks` |
| outstage (outstage_discharge) | slow_hot | ran | t_discharge 9.2421e-07, t_after_edge 8.2421e-07 | `python3 -m hemp.blocks outstage_discharge --corner slow_hot --build build/crossings/blocks` |
| pump (pump_steady) | slow_hot | ran | vout_mean 3.2941, vout_max 3.2952, vout_min 3.2927, ga1_low 0.69396, ga1_high 2.2357, mid_mean 2.2164, ga2_low 1.7708, ivin -0.00011003, isub1 -3.7949e-11, isub2 -3.8956e-11, ripple 0.002434 | `python3 -m hemp.blocks pump_steady --corner slow_hot --build build/crossings/blocks` |
| macro (wake) | slow_hot | ran | vout_final_v 3.2928, t_wake_us 1.1842, function_ok 1 | `signoff sim -j 1 signoff/hemp.toml wake --corner slow_cold --at temp=85 --out /tmp/hemp-crossings-wake-slow_hot` |
| ldo (ldo_stab) | fast_cold | ran | gain0 40.295, gain10k 37.303, gain100k 20.3, fc 1.3229e+06, phase -113.14, z10k 0.56786, z100k 4.0049, z300k 11.171, z1meg 26.754, zmax 26.754, zpeak 50.957 | `python3 -m hemp.blocks ldo_stab --corner fast_cold --build build/crossings/blocks` |
| pgcomp (pgcomp_trip) | fast_cold | ran | pgen 9.3649e-09, trise 6.3549e-06, tfall 1.8557e-05, vrise 1.2071, vfall 1.1489, tup 2.2429e-05, tdn 2.335e-05, idd -9.8721e-06 | `python3 -m hemp.blocks pgcomp_trip --corner fast_cold --build build/crossings/blocks` |
| clkgen (tb_clkgen) | fast_cold | ran | fly_rise 1.8145e-09, fly_fall 8.9791e-10, flyn_rise 1.8145e-09, gate_fall 5.9475e-10, gate_rise 1.0382e-09, t_cross1 1.6169e-07, t_cross2 1.7175e-07, v_cross1 0.52076, v_cross2 0.53398, a_fly_up50 1.6179e-07, a_gate_dn50 1.6278e-07, a_gate_up50 1.709e-07, a_fly_dn50 1.7171e-07, a_fly_up90 1.6294e-07, a_gate_dn90 1.625e-07, a_gate_up90 1.7153e-07, a_fly_dn90 1.7131e-07, an_fly_up50 1.7182e-07, an_gate_dn50 1.7281e-07, an_gate_up50 1.8083e-07, an_fly_dn50 1.8164e-07, b_fly_up50 1.6534e-07, b_gate_dn50 1.6633e-07, b_gate_up50 1.7468e-07, b_fly_dn50 1.7549e-07, overlap_time 0, clkseq_delay 1.1408e-10, clkseq_early 0.00052081, first_fly_up 4.2285e-08, first_gate_dn 4.3273e-08, first_gate_up 5.0899e-08, first_fly_dn 5.1713e-08, parked_fly_max 1.3172e-07, parked_gate_min 1.98, parked_gaten_min 1.98, parked_bgate_min 1.98, parked_bgaten_min 1.98, i_vdd -0.00087318, i_vpmp -0.0014741, i_fly_load 0.0013945, i_gate_load 0.00079859, cross1 0.45284, cross2 0.46433, nov_a_on 9.881e-10, nov_a_off 8.14e-10, nov_a_on90 -4.36e-10, nov_a_off90 -2.114e-10, nov_an_on 9.879e-10, nov_an_off 8.155e-10, nov_b_on 9.88e-10, nov_b_off 8.135e-10, delay_b_rise 3.5509e-09, delay_b_fall 3.7783e-09, nov_first_on 9.8815e-10, nov_first_off 8.1396e-10, vpmp_own 7.9655e-05, vdd_own 7.4595e-05 | `python3 -m hemp.blocks tb_clkgen --corner fast_cold --build build/crossings/blocks` |
| outstage (outstage_discharge) | fast_cold | ran | t_discharge 3.5242e-07, t_after_edge 2.5242e-07 | `python3 -m hemp.blocks outstage_discharge --corner fast_cold --build build/crossings/blocks` |
| pump (pump_steady) | fast_cold | ran | vout_mean 3.2985, vout_max 3.2998, vout_min 3.2962, ga1_low 0.39134, ga1_high 2.2437, mid_mean 2.2166, ga2_low 1.4716, ivin -0.00010998, isub1 -2.2166e-12, isub2 -3.2985e-12, ripple 0.003535 | `python3 -m hemp.blocks pump_steady --corner fast_cold --build build/crossings/blocks` |
| macro (wake) | fast_cold | ran | vout_final_v 3.3044, t_wake_us 0.7876, function_ok 1 | `signoff sim -j 1 signoff/hemp.toml wake --corner fast_hot --at temp=-40 --out /tmp/hemp-crossings-wake-fast_cold` |
| ldo (ldo_stab) | fast_hot_low | ran | gain0 32.169, gain10k 30.23, gain100k 14.589, fc 5.8866e+05, phase -98.991, z10k 2.4569, z100k 14.677, z300k 38.601, z1meg 72.772, zmax 72.772, zpeak 77.755 | `python3 -m hemp.blocks ldo_stab --corner fast_hot_low --build build/crossings/blocks` |
| pgcomp (pgcomp_trip) | fast_hot_low | ran | pgen 1.2965e-08, trise 4.9451e-06, tfall 1.9183e-05, vrise 1.1789, vfall 1.1363, tup 2.2265e-05, tdn 2.3465e-05, idd -9.9259e-06 | `python3 -m hemp.blocks pgcomp_trip --corner fast_hot_low --build build/crossings/blocks` |
| clkgen (tb_clkgen) | fast_hot_low | ran | fly_rise 9.7013e-10, fly_fall 1.1793e-09, flyn_rise 9.7011e-10, gate_fall 1.0032e-09, gate_rise 1.4027e-09, t_cross1 1.618e-07, t_cross2 1.7186e-07, v_cross1 0.64837, v_cross2 0.6723, a_fly_up50 1.6173e-07, a_gate_dn50 1.6271e-07, a_gate_up50 1.7121e-07, a_fly_dn50 1.7197e-07, a_fly_up90 1.6234e-07, a_gate_dn90 1.6229e-07, a_gate_up90 1.7206e-07, a_fly_dn90 1.7148e-07, an_fly_up50 1.7177e-07, an_gate_dn50 1.7275e-07, an_gate_up50 1.8111e-07, an_fly_dn50 1.8189e-07, b_fly_up50 1.6589e-07, b_gate_dn50 1.6687e-07, b_gate_up50 1.7565e-07, b_fly_dn50 1.7642e-07, overlap_time 0, clkseq_delay 1.613e-10, clkseq_early 0.00063715, first_fly_up 4.2231e-08, first_gate_dn 4.3212e-08, first_gate_up 5.1205e-08, first_fly_dn 5.1973e-08, parked_fly_max 0.0001485, parked_gate_min 1.62, parked_gaten_min 1.62, parked_bgate_min 1.62, parked_bgaten_min 1.62, i_vdd -0.00071484, i_vpmp -0.0014886, i_fly_load 0.0013953, i_gate_load 0.00065239, cross1 0.5638, cross2 0.58461, nov_a_on 9.794e-10, nov_a_off 7.68e-10, nov_a_on90 -4.7e-11, nov_a_off90 -5.812e-10, nov_an_on 9.794e-10, nov_an_off 7.725e-10, nov_b_on 9.794e-10, nov_b_off 7.667e-10, delay_b_rise 4.1517e-09, delay_b_fall 4.4435e-09, nov_first_on 9.8084e-10, nov_first_off 7.6808e-10, vpmp_own 9.3227e-05, vdd_own 6.2444e-05 | `python3 -m hemp.blocks tb_clkgen --corner fast_hot_low --build build/crossings/blocks` |
| outstage (outstage_discharge) | fast_hot_low | ran | t_discharge 6.9775e-07, t_after_edge 5.9775e-07 | `python3 -m hemp.blocks outstage_discharge --corner fast_hot_low --build build/crossings/blocks` |
| pump (pump_steady) | fast_hot_low | ran | vout_mean 3.2833, vout_max 3.2845, vout_min 3.2816, ga1_low 0.71871, ga1_high 2.2341, mid_mean 2.2086, ga2_low 1.7916, ivin -0.00011001, isub1 -3.7957e-11, isub2 -3.894e-11, ripple 0.002857 | `python3 -m hemp.blocks pump_steady --corner fast_hot_low --build build/crossings/blocks` |
| macro (wake) | fast_hot_low | ran | vout_final_v 3.2944, t_wake_us 1.1174, function_ok 1 | `signoff sim -j 1 signoff/hemp.toml wake --corner fast_hot --at vdd=1.62 --out /tmp/hemp-crossings-wake-fast_hot_low` |
| ldo (ldo_stab) | slow_cold_rclow | ran | gain0 39.378, gain10k 35.475, gain100k 17.714, fc 8.7884e+05, phase -104.07, z10k 0.97054, z100k 7.4487, z300k 20.712, z1meg 46.317, zmax 46.317, zpeak 60.843 | `python3 -m hemp.blocks ldo_stab --corner slow_cold_rclow --build build/crossings/blocks` |
| pgcomp (pgcomp_trip) | slow_cold_rclow | ran | pgen 7.918e-09, trise 4.4858e-06, tfall 1.8291e-05, vrise 1.1697, vfall 1.1542, tup 2.221e-05, tdn 2.3311e-05, idd -1.106e-05 | `python3 -m hemp.blocks pgcomp_trip --corner slow_cold_rclow --build build/crossings/blocks` |
| clkgen (tb_clkgen) | slow_cold_rclow | ran | fly_rise 4.0468e-09, fly_fall 1.4393e-09, flyn_rise 4.0467e-09, gate_fall 9.853e-10, gate_rise 2.0661e-09, t_cross1 1.6333e-07, t_cross2 1.7346e-07, v_cross1 0.42599, v_cross2 0.43717, a_fly_up50 1.6391e-07, a_gate_dn50 1.6613e-07, a_gate_up50 1.7182e-07, a_fly_dn50 1.7326e-07, a_fly_up90 1.6636e-07, a_gate_dn90 1.6568e-07, a_gate_up90 1.7299e-07, a_fly_dn90 1.726e-07, an_fly_up50 1.74e-07, an_gate_dn50 1.7622e-07, an_gate_up50 1.8166e-07, an_fly_dn50 1.8311e-07, b_fly_up50 1.6905e-07, b_gate_dn50 1.7127e-07, b_gate_up50 1.7723e-07, b_fly_dn50 1.7867e-07, overlap_time 0, clkseq_delay 2.3453e-10, clkseq_early 0.00065851, first_fly_up 4.4404e-08, first_gate_dn 4.6623e-08, first_gate_up 5.1816e-08, first_fly_dn 5.3258e-08, parked_fly_max 9.2868e-08, parked_gate_min 1.62, parked_gaten_min 1.62, parked_bgate_min 1.62, parked_bgaten_min 1.62, i_vdd -0.00071078, i_vpmp -0.0014713, i_fly_load 0.0013928, i_gate_load 0.00065275, cross1 0.37043, cross2 0.38015, nov_a_on 2.2188e-09, nov_a_off 1.4419e-09, nov_a_on90 -6.739e-10, nov_a_off90 -3.912e-10, nov_an_on 2.2186e-09, nov_an_off 1.4457e-09, nov_b_on 2.2189e-09, nov_b_off 1.4408e-09, delay_b_rise 5.1374e-09, delay_b_fall 5.4141e-09, nov_first_on 2.219e-09, nov_first_off 1.4418e-09, vpmp_own 7.8477e-05, vdd_own 5.8033e-05 | `python3 -m hemp.blocks tb_clkgen --corner slow_cold_rclow --build build/crossings/blocks` |
| outstage (outstage_discharge) | slow_cold_rclow | ran | t_discharge 6.3719e-07, t_after_edge 5.3719e-07 | `python3 -m hemp.blocks outstage_discharge --corner slow_cold_rclow --build build/crossings/blocks` |
| pump (pump_steady) | slow_cold_rclow | ran | vout_mean 3.2751, vout_max 3.2763, vout_min 3.2735, ga1_low 0.69946, ga1_high 2.23, mid_mean 2.2056, ga2_low 1.7672, ivin -0.00011, isub1 -2.2056e-12, isub2 -3.2751e-12, ripple 0.002757 | `python3 -m hemp.blocks pump_steady --corner slow_cold_rclow --build build/crossings/blocks` |
| macro (wake) | slow_cold_rclow | ran | vout_final_v 3.2933, t_wake_us 1.2846, function_ok 1 | `signoff sim -j 1 benches/crossings.toml wake --corner slow_cold_rclow --out /tmp/hemp-crossings-wake-slow_cold_rclow` |
| ldo (ldo_stab) | fast_hot_rchigh | ran | gain0 39.61, gain10k 32.294, gain100k 13.343, fc 6.5755e+05, phase -97.884, z10k 1.7298, z100k 14.826, z300k 33.354, z1meg 65.922, zmax 65.922, zpeak 74.827 | `python3 -m hemp.blocks ldo_stab --corner fast_hot_rchigh --build build/crossings/blocks` |
| pgcomp (pgcomp_trip) | fast_hot_rchigh | ran | pgen 1.7835e-08, trise 6.4588e-06, tfall 1.9478e-05, vrise 1.2092, vfall 1.1304, tup 2.2577e-05, tdn 2.3607e-05, idd -9.9409e-06 | `python3 -m hemp.blocks pgcomp_trip --corner fast_hot_rchigh --build build/crossings/blocks` |
| clkgen (tb_clkgen) | fast_hot_rchigh | ran | fly_rise 9.702e-10, fly_fall 1.1793e-09, flyn_rise 9.7019e-10, gate_fall 8.6058e-10, gate_rise 1.0437e-09, t_cross1 1.6157e-07, t_cross2 1.7161e-07, v_cross1 0.66281, v_cross2 0.68121, a_fly_up50 1.6149e-07, a_gate_dn50 1.6235e-07, a_gate_up50 1.709e-07, a_fly_dn50 1.7174e-07, a_fly_up90 1.6209e-07, a_gate_dn90 1.6199e-07, a_gate_up90 1.7155e-07, a_fly_dn90 1.7124e-07, an_fly_up50 1.7151e-07, an_gate_dn50 1.7237e-07, an_gate_up50 1.8083e-07, an_fly_dn50 1.8167e-07, b_fly_up50 1.6694e-07, b_gate_dn50 1.6779e-07, b_gate_up50 1.7655e-07, b_fly_dn50 1.7739e-07, overlap_time 0, clkseq_delay 1.1741e-10, clkseq_early 0.00064752, first_fly_up 4.1991e-08, first_gate_dn 4.2847e-08, first_gate_up 5.0896e-08, first_fly_dn 5.1735e-08, parked_fly_max 0.00014853, parked_gate_min 1.98, parked_gaten_min 1.98, parked_bgate_min 1.98, parked_bgaten_min 1.98, i_vdd -0.00087798, i_vpmp -0.0014887, i_fly_load 0.001395, i_gate_load 0.00079683, cross1 0.57636, cross2 0.59236, nov_a_on 8.55e-10, nov_a_off 8.393e-10, nov_a_on90 -1.095e-10, nov_a_off90 -3.052e-10, nov_an_on 8.548e-10, nov_an_off 8.417e-10, nov_b_on 8.55e-10, nov_b_off 8.394e-10, delay_b_rise 5.4445e-09, delay_b_fall 5.6571e-09, nov_first_on 8.557e-10, nov_first_off 8.3922e-10, vpmp_own 9.367e-05, vdd_own 8.1149e-05 | `python3 -m hemp.blocks tb_clkgen --corner fast_hot_rchigh --build build/crossings/blocks` |
| outstage (outstage_discharge) | fast_hot_rchigh | ran | t_discharge 5.2521e-07, t_after_edge 4.2521e-07 | `python3 -m hemp.blocks outstage_discharge --corner fast_hot_rchigh --build build/crossings/blocks` |
| pump (pump_steady) | fast_hot_rchigh | ran | vout_mean 3.3161, vout_max 3.3172, vout_min 3.3145, ga1_low 0.3775, ga1_high 2.2488, mid_mean 2.2271, ga2_low 1.4661, ivin -0.00010999, isub1 -3.791e-11, isub2 -3.895e-11, ripple 0.002729 | `python3 -m hemp.blocks pump_steady --corner fast_hot_rchigh --build build/crossings/blocks` |
| macro (wake) | fast_hot_rchigh | ran | vout_final_v 3.3074, t_wake_us 0.8678, function_ok 1 | `signoff sim -j 1 benches/crossings.toml wake --corner fast_hot_rchigh --out /tmp/hemp-crossings-wake-fast_hot_rchigh` |
