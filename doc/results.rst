.. Written by python3 -m horlux.datasheet from a sign-off run's values.csv. Do not edit.

========================= =========== ===== ========= ========= ========= ========== ========= ==============
Row                       Limit       Unit  tt        ss_cold   ss_hot    ff_cold    ff_hot    Source
========================= =========== ===== ========= ========= ========= ========== ========= ==============
bw_high                   >= 600      MHz   1238      1062      1080      1396       1475      extracted core
bw_high_stretch (stretch) >= 900      MHz   1238      1062      1080      1396       1475      extracted core
z_high                    68 to 72    dBOhm 70.15     71.17     70.82     69.25      68.84     extracted core
z_low                     48 to 52    dBOhm 49.83     50.57     51.07     48.68      49.06     extracted core
noise_in                  <= 350      nA    206.3     196       210.6     204.8      216.8     extracted core
thd_low                   <= -30      dBc   -38.31    -42.5     -41.12    -37.57     -35.98    extracted core
offset                    -15 to 15   mV    3.583     3.319     3.575     3.546      3.8       extracted core
testmode_high             -5 to 5     %     0.7787    1.285     1.112     0.9396     0.8407    extracted core
testmode_low              -5 to 5     %     1.458     1.102     1.063     1.309      0.9226    extracted core
supply                    <= 9        mA    3.728     3.615     3.615     3.863      3.863     extracted core
vce_max                   <= 1.5      V     1.389     1.165     1.32      1.437      1.465     extracted core
lowcut                    <= 30       kHz   12.53     13.99     9.038     18.03      11.57     extracted core
pm_high                   >= 45       deg   56.91     59.72     57.72     56.21      53.05     extracted core
pm_low                    >= 45       deg   68.54     74.27     70.48     66.86      58.02     extracted core
pm_rep_high               >= 45       deg   60.31     64.71     62.17     57.43      54.15     extracted core
pm_rep_low                >= 45       deg   65.02     71.9      68.46     61.06      51.65     extracted core
pm_dc                     >= 45       deg   88.85     88.97     89        88.57      88.79     extracted core
startup                   <= 500      us    125.3     131.8     159.2     96.25      119.9     extracted core
function                  >= 20       mV    31.26     35.3      33.9      28.78      27.38     extracted core
function_tt               >= 20       mV    31.08                                              extracted core
model_bw                  -10 to 10   %     1.427     2.1       -0.5541   2.69       1.35      model
dyn_range (stretch)       >= 65       dB    64.64     65.08     64.46     64.7       64.2      model
ctrl_bench                <= 0              0                                                  RTL
ctrl_reset                <= 0              0                                                  RTL
ctrl_setup                >= 0        ns    5.28                                               routed
ctrl_hold                 >= 0        ns    0.1302                                             routed
ctrl_route                <= 0              0                                                  routed
testmode_system           -5 to 5     %     -0.2364   -0.06478                       -0.9471   extracted core
gate_max                  <= 3.3      V     3.735     3.68      3.203     3.852      3.822     extracted core
gate_max_system           <= 3.3      V     3.521     3.204                          3.826     extracted core
function_low              >= 20       mV    30.84     33.51     35.37     27         28.17     extracted core
bw_low                    >= 600      MHz   1614      1406      1332      1922       1909      extracted core
flat_high                 <= 0.3      dB    0.1912    0.2045    0.1823    0.2181     0.1975    extracted core
flat_low                  <= 0.3      dB    0.05137   0.05365   0.06028   0.04801    0.05154   extracted core
startup_final             -15 to 15   mV    -0.144    -0.1207   -0.1611   -0.1337    -0.1775   extracted core
dc_reset_gain             <= -10      dB    -42.98    -40.21    -39.09    -46.46     -45.11    extracted core
testmode_bw_high          -15 to 15   %     9.798     7.949     2.969     14.31      11.08     extracted core
unit_step_high            -5 to 5     %     1.518                         1.773                extracted core
unit_step_low             -5 to 5     %     2.277                         2.25                 extracted core
fit_z_high                68 to 72    dBOhm 69.98     71.02     70.68     69.26      68.84     model
fit_z_low                 48 to 52    dBOhm 49.85     50.54     51.04     48.69      49.08     model
fit_bw_high               >= 600      MHz   1258      1086      1075      1436       1497      model
model_z                   -0.2 to 0.2 dB    9.843e-05 0.0001464 0.0003436 -4.809e-05 8.314e-05 model
========================= =========== ===== ========= ========= ========= ========== ========= ==============
