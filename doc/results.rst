.. Written by python3 -m horlux.datasheet from a sign-off run's values.csv. Do not edit.

========================= ========= ===== ======= ======== ======= ======= ======= ==============
Row                       Limit     Unit  tt      ss_cold  ss_hot  ff_cold ff_hot  Source
========================= ========= ===== ======= ======== ======= ======= ======= ==============
bw_high                   >= 600    MHz   1252    1075     1095    1409    1492    extracted core
bw_high_stretch (stretch) >= 900    MHz   1252    1075     1095    1409    1492    extracted core
z_high                    68 to 72  dBOhm 70.15   71.17    70.82   69.25   68.84   extracted core
z_low                     48 to 52  dBOhm 49.83   50.57    51.07   48.68   49.06   extracted core
noise_in                  <= 350    nA    206.6   196.4    210.8   205.2   217.2   extracted core
thd_low                   <= -30    dBc   -38.3   -42.49   -41.11  -37.57  -35.98  extracted core
offset                    -15 to 15 mV    5.393   5.175    5.528   5.168   5.52    extracted core
testmode_high             -5 to 5   %     2.821   3.242    2.531   3.253   2.731   extracted core
testmode_low              -5 to 5   %     3.382   3.136    2.689   3.652   2.829   extracted core
supply                    <= 9      mA    3.729   3.615    3.615   3.863   3.863   extracted core
vce_max                   <= 1.5    V     1.364   1.308    1.323   1.406   1.429   extracted core
lowcut                    <= 30     kHz   12.53   13.99    9.038   18.03   11.57   extracted core
pm_high                   >= 45     deg   56.99   59.2     57.23   57.03   53.68   extracted core
pm_low                    >= 45     deg   67.09   71.12    68.93   65.81   58.46   extracted core
pm_rep_high               >= 45     deg   59.91   64.03    61.55   57.5    54.09   extracted core
pm_rep_low                >= 45     deg   64.59   70.43    67.73   61.15   52.32   extracted core
pm_dc                     >= 45     deg   88.85   88.97    89      88.57   88.79   extracted core
startup                   <= 500    us    125.3   131.8    159.2   96.23   119.9   extracted core
function                  >= 20     mV    31.25   35.29    33.89   28.77   27.37   extracted core
function_tt               >= 20     mV    31.08                                    extracted core
model_bw                  -10 to 10 %     0.882   1.674    -1.244  3.811   2.237   model
dyn_range (stretch)       >= 65     dB    68.76   69.56    69.01   68.53   67.74   model
ctrl_bench                <= 0            0                                        RTL
ctrl_reset                <= 0            0                                        RTL
ctrl_setup                >= 0      ns    5.28                                     routed
ctrl_hold                 >= 0      ns    0.1302                                   routed
ctrl_route                <= 0            0                                        routed
testmode_system           -5 to 5   %     -0.129  -0.03135                 -0.6512 extracted core
function_low              >= 20     mV    30.84   33.51    35.38   27.01   28.17   extracted core
bw_low                    >= 600    MHz   1619    1411     1338    1925    1915    extracted core
flat_high                 <= 0.3    dB    0.1911  0.2044   0.1822  0.218   0.1974  extracted core
flat_low                  <= 0.3    dB    0.05137 0.05364  0.06027 0.048   0.05154 extracted core
startup_final             -15 to 15 mV    -0.144  -0.1207  -0.1606 -0.1337 -0.1775 extracted core
dc_reset_gain             <= -10    dB    -42.98  -40.21   -39.09  -46.45  -45.11  extracted core
testmode_bw_high          -15 to 15 %     7.911   9.185    2.477   13.34   9.936   extracted core
fit_z_high                68 to 72  dBOhm 69.98   71.01    70.67   69.26   68.85   model
fit_z_low                 48 to 52  dBOhm 49.85   50.54    51.04   48.69   49.08   model
fit_bw_high               >= 600    MHz   1266    1095     1084    1467    1529    model
========================= ========= ===== ======= ======== ======= ======= ======= ==============
