.. Generated file: written by scripts/ring_candidates.tcl (make rings); make rings rewrites it

std15, whole corners (ring 25 MHz, divided by 1):

======  =====  ==========  ========  ======  =======  ========  ====================  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSP1 VSD / VDSAT (V)  MSN1 VDS / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================  ====================
tt      -40    43.0        0.457     yes     25.0     56.1      0.132 / 0.283         0.103 / 0.142
tt      -15    91.9        0.467     yes     25.0     57.2      0.148 / 0.277         0.109 / 0.146
tt      10     138.3       0.464     yes     25.0     56.9      0.165 / 0.272         0.116 / 0.150
tt      27     169.0       0.46      yes     25.0     55.9      0.178 / 0.270         0.121 / 0.153
tt      60     228.4       0.44      yes     25.01    53.4      0.204 / 0.266         0.132 / 0.159
tt      90     283.9       0.417     yes     25.01    51.3      0.233 / 0.261         0.142 / 0.163
tt      125    349.9       0.406     yes     24.99    50.4      0.282 / 0.255         0.151 / 0.167
slow    -40    14.3        0.424     yes     25.0     55.6      0.128 / 0.298         0.101 / 0.149
slow    27     144.1       0.445     yes     25.0     56.6      0.171 / 0.282         0.120 / 0.159
slow    125    321.6       0.403     yes     25.0     50.7      0.255 / 0.269         0.154 / 0.175
fast    -40    70.1        0.5       yes     25.0     56.9      0.136 / 0.269         0.104 / 0.136
fast    27     193.9       0.472     yes     25.0     54.8      0.185 / 0.258         0.122 / 0.147
fast    125    377.7       0.452     yes     25.0     50.0      0.320 / 0.241         0.149 / 0.159
sf      -40    0.0         0.0       no      22.07    54.1      0.119 / 0.287         0.099 / 0.144
sf      27     115.0       0.423     yes     25.0     56.4      0.168 / 0.283         0.115 / 0.160
sf      125    311.5       0.359     yes     25.01    49.8      0.282 / 0.256         0.136 / 0.168
fs      -40    104.8       0.519     yes     25.0     57.4      0.141 / 0.264         0.108 / 0.133
fs      27     218.5       0.501     yes     25.0     55.1      0.185 / 0.260         0.128 / 0.148
fs      125    387.0       0.439     yes     25.01    48.0      0.260 / 0.255         0.179 / 0.168
======  =====  ==========  ========  ======  =======  ========  ====================  ====================

std15 draws 6.45 uA from VREG at tt and 27 C. Its final ring run took 4.37 s of transient CPU, 1.00 times std15's, so a freq run is estimated at 44 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 0.69 % at a fixed VCTRL.

fall50, whole corners (ring 50 MHz, divided by 2):

======  =====  ==========  ========  ======  =======  ========  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSN1 VDS / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================
tt      -40    248.7       0.836     yes     49.99    46.6      0.208 / 0.081
tt      -15    288.0       0.787     yes     50.01    46.5      0.195 / 0.087
tt      10     328.6       0.779     yes     50.0     46.5      0.201 / 0.092
tt      27     357.0       0.748     yes     49.98    46.6      0.193 / 0.095
tt      60     413.9       0.745     yes     49.99    46.8      0.198 / 0.101
tt      90     467.7       0.7       yes     50.01    47.2      0.183 / 0.105
tt      125    533.0       0.658     yes     50.01    47.6      0.181 / 0.109
slow    -40    234.0       0.754     yes     50.03    47.1      0.182 / 0.084
slow    27     342.8       0.727     yes     49.99    47.0      0.194 / 0.097
slow    125    519.0       0.624     yes     50.01    47.9      0.186 / 0.110
fast    -40    262.5       0.875     yes     50.02    46.1      0.216 / 0.079
fast    27     370.5       0.8       yes     50.0     46.3      0.223 / 0.093
fast    125    546.3       0.683     yes     50.01    47.2      0.211 / 0.107
sf      -40    198.9       0.704     yes     50.02    47.4      0.163 / 0.086
sf      27     308.3       0.697     yes     49.99    46.8      0.198 / 0.099
sf      125    481.8       0.651     yes     50.01    47.0      0.174 / 0.113
fs      -40    296.0       0.892     yes     50.04    46.2      0.223 / 0.078
fs      27     404.9       0.795     yes     50.02    46.8      0.226 / 0.091
fs      125    586.3       0.638     yes     50.03    48.5      0.197 / 0.103
======  =====  ==========  ========  ======  =======  ========  ====================

fall50 draws 19.25 uA from VREG at tt and 27 C. Its final ring run took 4.39 s of transient CPU, 1.00 times std15's, so a freq run is estimated at 44 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 1.18 % at a fixed VCTRL.

rise50, whole corners (ring 50 MHz, divided by 2):

======  =====  ==========  ========  ======  =======  ========  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSP1 VSD / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================
tt      -40    250.5       1.112     yes     50.05    79.5      0.437 / 0.117
tt      -15    284.8       1.058     yes     50.0     80.6      0.480 / 0.123
tt      10     319.9       1.006     yes     50.01    81.8      0.548 / 0.129
tt      27     344.0       0.941     yes     50.01    82.3      0.605 / 0.133
tt      60     389.9       0.985     yes     50.0     80.7      0.706 / 0.140
tt      90     426.6       1.134     yes     50.0     74.0      0.727 / 0.150
tt      125    461.3       1.324     yes     50.0     68.1      0.734 / 0.167
slow    -40    235.3       1.092     yes     50.0     76.6      0.299 / 0.121
slow    27     327.4       0.935     yes     49.98    78.7      0.417 / 0.137
slow    125    463.2       0.96      yes     50.0     76.0      0.725 / 0.160
fast    -40    266.1       1.168     yes     50.0     82.8      0.580 / 0.113
fast    27     356.6       1.187     yes     50.01    78.2      0.710 / 0.130
fast    125    445.3       1.424     yes     50.0     65.0      0.736 / 0.184
sf      -40    216.3       1.104     yes     50.03    74.4      0.443 / 0.116
sf      27     310.1       0.941     yes     49.99    78.6      0.573 / 0.131
sf      125    442.4       1.087     yes     50.04    69.0      0.715 / 0.156
fs      -40    285.4       1.168     yes     50.02    82.5      0.355 / 0.118
fs      27     376.5       1.032     yes     50.0     84.2      0.620 / 0.135
fs      125    476.9       1.424     yes     49.98    69.6      0.738 / 0.181
======  =====  ==========  ========  ======  =======  ========  ====================

rise50 draws 4.77 uA from VREG at tt and 27 C. Its final ring run took 4.62 s of transient CPU, 1.06 times std15's, so a freq run is estimated at 47 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 1.54 % at a fixed VCTRL.

ratio50, whole corners (ring 50 MHz, divided by 2):

======  =====  ==========  ========  ======  =======  ========  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSN1 VDS / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================
tt      -40    225.6       0.935     yes     50.04    54.1      0.752 / 0.156
tt      -15    261.4       0.91      yes     49.97    53.9      0.750 / 0.167
tt      10     298.2       0.873     yes     50.01    53.6      0.750 / 0.178
tt      27     324.1       0.806     yes     49.97    53.4      0.751 / 0.185
tt      60     375.8       0.789     yes     49.99    52.9      0.751 / 0.197
tt      90     424.9       0.686     yes     49.99    52.2      0.751 / 0.207
tt      125    484.8       0.721     yes     50.0     51.2      0.750 / 0.215
slow    -40    200.9       0.791     yes     50.04    54.5      0.752 / 0.171
slow    27     298.8       0.781     yes     49.98    53.9      0.752 / 0.201
slow    125    454.6       0.695     yes     50.01    52.8      0.751 / 0.235
fast    -40    249.0       1.037     yes     49.93    53.5      0.750 / 0.143
fast    27     350.4       0.891     yes     50.04    52.4      0.751 / 0.170
fast    125    518.6       0.779     yes     50.02    47.7      0.751 / 0.191
sf      -40    179.7       0.829     yes     50.02    54.3      0.752 / 0.165
sf      27     278.2       0.808     yes     50.02    53.6      0.750 / 0.193
sf      125    434.9       0.696     yes     49.99    51.9      0.750 / 0.226
fs      -40    269.6       0.994     yes     50.04    54.0      0.751 / 0.150
fs      27     370.2       0.87      yes     50.0     53.1      0.750 / 0.177
fs      125    537.3       0.748     yes     50.02    50.1      0.751 / 0.200
======  =====  ==========  ========  ======  =======  ========  ====================

ratio50 draws 15.26 uA from VREG at tt and 27 C. Its final ring run took 4.82 s of transient CPU, 1.10 times std15's, so a freq run is estimated at 49 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 0.68 % at a fixed VCTRL.

std15, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -28.7  -2.6           -13.2          -12.6                  0.0                      -28.6      -28.3
ss      27     -24.9  -3.3           -8.6           -12.3                  -0.7                     -24.8      -24.9
ss      125    -28.3  -7.7           -7.2           -12.2                  -1.6                     -28.2      -28.8
ff      -40    27.1   2.7            12.0           12.5                   -0.1                     27.0       27.1
ff      27     24.9   3.4            8.2            12.2                   0.7                      24.7       24.5
ff      125    27.8   8.4            6.4            12.2                   1.4                      27.7       28.4
sf      -40    -43.0  6.7            -43.0          -38.1                  0.8                      -43.0      -73.7
sf      27     -54.0  7.4            -25.1          -37.9                  1.6                      -53.9      -54.0
sf      125    -38.3  16.0           -19.8          -38.2                  2.1                      -38.2      -39.9
fs      -40    61.8   -6.5           30.6           38.0                   -0.9                     61.7       61.1
fs      27     49.5   -7.1           20.6           37.9                   -1.7                     49.3       49.7
fs      125    37.2   -14.2          13.9           37.9                   -2.9                     37.1       34.7
======  =====  =====  =============  =============  =====================  =======================  =========  =============

fall50, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -14.6  -0.6           -4.5           -10.5                  1.1                      -14.6      -14.5
ss      27     -14.2  -0.7           -4.4           -10.5                  1.6                      -14.2      -14.0
ss      125    -14.0  -0.8           -5.1           -10.6                  2.9                      -14.0      -13.6
ff      -40    13.9   0.6            4.2            10.4                   -1.2                     13.9       14.0
ff      27     13.6   0.7            4.1            10.5                   -1.7                     13.6       13.6
ff      125    13.2   0.8            5.2            10.6                   -3.0                     13.2       13.6
sf      -40    -49.7  1.2            -13.4          -36.2                  -1.9                     -49.7      -50.3
sf      27     -48.7  1.4            -11.6          -36.4                  -2.6                     -48.7      -49.2
sf      125    -51.2  1.5            -12.4          -36.7                  -4.6                     -51.2      -52.2
fs      -40    47.3   -1.2           10.1           36.1                   1.9                      47.3       46.8
fs      27     48.0   -1.5           9.9            36.3                   2.5                      48.0       47.3
fs      125    53.3   -1.7           12.4           36.7                   4.6                      53.3       52.0
======  =====  =====  =============  =============  =====================  =======================  =========  =============

rise50, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -15.2  -3.0           -1.6           -10.3                  --                       -15.1      -15.0
ss      27     -16.7  -3.7           -2.1           -10.5                  --                       -16.6      -16.3
ss      125    1.9    0.4            14.7           -10.2                  --                       2.0        5.0
ff      -40    15.6   3.6            1.8            10.4                   --                       15.5       15.8
ff      27     12.6   3.9            -0.1           10.5                   --                       12.5       14.3
ff      125    -16.0  -0.5           -24.6          10.1                   --                       -16.0      -14.9
sf      -40    -34.2  5.1            -2.2           -36.7                  --                       -34.1      -33.7
sf      27     -34.0  5.2            -3.1           -36.9                  --                       -33.8      -34.8
sf      125    -18.8  -1.3           15.9           -36.2                  --                       -18.7      -21.6
fs      -40    34.8   -4.4           2.6            36.6                   --                       34.8       34.8
fs      27     32.4   -5.2           0.0            36.8                   --                       32.4       31.6
fs      125    15.6   0.9            -24.5          36.2                   --                       15.6       12.6
======  =====  =====  =============  =============  =====================  =======================  =========  =============

ratio50, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -24.7  0.1            -11.7          -10.6                  -1.8                     -24.6      -24.1
ss      27     -25.3  -0.0           -12.4          -10.7                  -2.0                     -25.3      -25.1
ss      125    -30.1  -0.0           -16.7          -10.9                  -2.2                     -30.0      -29.7
ff      -40    23.3   0.0            10.9           10.6                   2.0                      23.3       23.5
ff      27     26.3   -0.0           13.5           10.7                   2.2                      26.3       26.4
ff      125    33.9   -0.1           20.8           10.8                   2.4                      33.9       34.0
sf      -40    -45.9  0.0            -13.4          -36.4                  3.5                      -46.0      -46.3
sf      27     -45.8  -0.0           -13.3          -36.6                  3.8                      -45.8      -46.1
sf      125    -49.8  0.0            -17.2          -37.0                  4.3                      -49.8      -49.9
fs      -40    44.0   0.1            10.6           36.4                   -3.2                     44.0       43.9
fs      27     46.1   -0.0           12.8           36.6                   -3.6                     46.2       45.8
fs      125    52.6   -0.0           19.5           37.0                   -4.0                     52.6       52.5
======  =====  =====  =============  =============  =====================  =======================  =========  =============

Sensors, VPS at VTHRM 2.2 V and its shift against tt (mV), sigma of VPS over 16 seeds at tt and -40 C at VTHRM 2.45 V:

======  =====  ==========  =====  =====  =====  =====  ==========
Sensor  T (C)  VPS tt (V)  ss     ff     sf     fs     Sigma (mV)
======  =====  ==========  =====  =====  =====  =====  ==========
s10     -40    1.189       -3.7   4.2    -8.3   12.7   0.67
s10     27     1.28        -1.1   1.6    -15.0  17.4   --
s10     125    1.415       0.9    0.1    -20.1  21.3   --
s1      -40    1.366       -6.0   6.2    -24.8  26.7   0.57
s1      27     1.493       -5.2   5.7    -29.5  30.5   --
s1      125    1.669       -4.4   5.2    -31.8  32.5   --
s05w    -40    1.454       -10.4  10.7   -32.4  34.1   0.39
s05w    27     1.591       -12.1  12.3   -37.3  38.2   --
s05w    125    1.79        -13.2  13.4   -39.7  40.1   --
s1w     -40    1.39        -6.8   7.0    -23.8  25.7   0.38
s1w     27     1.508       -8.1   8.2    -29.8  30.7   --
s1w     125    1.68        -8.8   8.8    -32.7  33.3   --
s2w     -40    1.331       -4.4   4.5    -16.3  18.7   0.38
s2w     27     1.442       -6.2   6.3    -24.1  25.2   --
s2w     125    1.604       -7.2   7.3    -28.4  29.0   --
======  =====  ==========  =====  =====  =====  =====  ==========

Pairs by one corner gain k and a perfect thermal fit, at the planned VTHRM (sigma estimated, see the text):

=======  ======  ====  =========  ========  =========  ===========================
Ring     Sensor  k     Worst (%)  At        Sigma (%)  Keep rule without the chain
=======  ======  ====  =========  ========  =========  ===========================
std15    s10     1.71  12.85      fast 125  1.45       floor, modes, error
std15    s1      1.82  8.58       fast 125  1.44       floor, modes, error
std15    s05w    1.32  -6.23      fs 125    1.38       floor, modes
std15    s1w     1.64  -6.64      fs 125    1.39       floor, modes
std15    s2w     1.95  7.34       fast -40  1.4        floor, modes
fall50   s10     2.05  -10.48     slow 125  2.69       error
fall50   s1      1.7   -4.44      slow 125  2.57       all met
fall50   s05w    1.28  -2.39      fast 125  2.47       all met
fall50   s1w     1.59  -2.13      sf -40    2.49       all met
fall50   s2w     1.93  -2.4       fs 27     2.51       all met
rise50   s10     1.64  -21.89     fast 125  3.45       cpu, error
rise50   s1      0.5   -26.18     fast 125  3.24       cpu, error
rise50   s05w    0.5   -32.03     fast 125  3.23       cpu, error
rise50   s1w     0.5   -28.76     fast 125  3.23       cpu, error
rise50   s2w     0.5   -27.63     fast 125  3.23       cpu, error
ratio50  s10     0.91  26.62      fast 125  2.54       cpu, error
ratio50  s1      2.05  18.62      fast 125  2.71       cpu, error
ratio50  s05w    1.47  -11.48     fs -40    2.53       cpu, error
ratio50  s1w     1.9   13.82      fast 125  2.57       cpu, error
ratio50  s2w     2.28  14.13      fast 125  2.6        cpu, error
=======  ======  ====  =========  ========  =========  ===========================

Pairs by the pick's sweep on each ring's table and each sensor's, at each VPS limit; the keep rule at the planned limit:

=======  ======  =============  =========  ==========  ===========  ============  ===========  =====  ===================  =================================
Ring     Sensor  VPS limit (V)  Worst (%)  At          tt 27 C (%)  tt drift (%)  VPS max (V)  1 + G  Mismatch margin (%)  Kept                             
=======  ======  =============  =========  ==========  ===========  ============  ===========  =====  ===================  =================================
std15    s10     1.4            18.81      fast 125 C  0.96         4.22          1.389        2.26   1.8                  --
std15    s10     1.7            18.91      fast 125 C  1.82         3.59          1.465        2.31   1.6                  no: floor, modes, error
std15    s1      1.4            -81.85     fs 125 C    2.42         61.03         1.365        2.73   -56.3                --
std15    s1      1.7            -122.17    fs 125 C    2.43         91.89         1.631        2.98   -87.5                no: floor, modes, error, mismatch
std15    s05w    1.4            none       --          --           --            --           --     --                   --
std15    s05w    1.7            -165.94    fs 125 C    2.43         122.09        1.515        3.23   -100.3               no: floor, modes, error, mismatch
std15    s1w     1.4            -92.69     fs 125 C    2.42         70.06         1.372        2.76   -49.9                --
std15    s1w     1.7            51.02      fast -40 C  2.42         43.11         1.681        2.99   -38.4                no: floor, modes, error, mismatch
std15    s2w     1.4            -59.18     fs 125 C    2.41         46.62         1.3          2.52   -25.4                --
std15    s2w     1.7            25.3       fast -40 C  -2.27        21.29         1.696        2.76   -11.9                no: floor, modes, error, mismatch
fall50   s10     1.4            23.12      fs -40 C    -2.25        13.21         1.292        2.0    -6.3                 --
fall50   s10     1.7            23.12      fs -40 C    -2.25        13.21         1.292        2.0    -6.3                 no: error, mismatch
fall50   s1      1.4            90.35      fast -40 C  -2.4         89.92         1.356        2.43   -82.9                --
fall50   s1      1.7            125.89     fast -40 C  -2.4         124.73        1.595        2.69   -117.8               no: error, mismatch
fall50   s05w    1.4            none       --          --           --            --           --     --                   --
fall50   s05w    1.7            160.33     sf -40 C    -2.42        141.94        1.659        3.0    -134.8               no: error, mismatch
fall50   s1w     1.4            -84.43     fs 125 C    -2.4         83.92         1.375        2.49   -76.6                --
fall50   s1w     1.7            -149.82    fs 125 C    -2.42        147.76        1.638        2.72   -140.5               no: error, mismatch
fall50   s2w     1.4            72.43      fs -40 C    -2.43        60.18         1.34         2.29   -52.8                --
fall50   s2w     1.7            54.24      fast -40 C  -2.42        54.56         1.528        2.44   -47.2                no: error, mismatch
rise50   s10     1.4            -30.62     fs 125 C    -1.97        3.88          1.382        2.05   1.1                  --
rise50   s10     1.7            -30.62     fs 125 C    -1.97        3.88          1.382        2.05   1.1                  no: cpu, error
rise50   s1      1.4            -282.66    fs 125 C    2.43         189.85        1.4          2.5    -135.0               --
rise50   s1      1.7            -278.36    fs 125 C    2.43         182.62        1.458        2.55   -136.5               no: cpu, error, mismatch
rise50   s05w    1.4            none       --          --           --            --           --     --                   --
rise50   s05w    1.7            -498.29    fs 125 C    2.44         335.43        1.665        3.05   -223.3               no: cpu, error, mismatch
rise50   s1w     1.4            -348.66    fs 125 C    2.42         248.64        1.384        2.5    -135.6               --
rise50   s1w     1.7            -406.28    fs 125 C    2.43         299.2         1.442        2.51   -153.7               no: cpu, error, mismatch
rise50   s2w     1.4            -260.67    fs 125 C    2.41         190.23        1.306        2.26   -79.3                --
rise50   s2w     1.7            -359.99    fs 125 C    2.43         260.01        1.602        2.56   -183.5               no: cpu, error, mismatch
ratio50  s10     1.4            41.9       fast 125 C  -2.19        15.44         1.25         2.0    -8.7                 --
ratio50  s10     1.7            36.61      fast 125 C  -2.2         11.7          1.607        2.24   -5.1                 no: cpu, error, mismatch
ratio50  s1      1.4            140.29     fast -40 C  -2.4         121.74        1.361        2.46   -115.0               --
ratio50  s1      1.7            175.27     fast -40 C  -2.42        153.83        1.561        2.7    -147.1               no: cpu, error, mismatch
ratio50  s05w    1.4            none       --          --           --            --           --     --                   --
ratio50  s05w    1.7            -236.81    fs 125 C    2.43         204.02        1.538        2.99   -201.9               no: cpu, error, mismatch
ratio50  s1w     1.4            -126.98    fs 125 C    -2.42        105.84        1.365        2.5    -98.7                --
ratio50  s1w     1.7            159.81     fast -40 C  -2.4         144.66        1.56         2.74   -137.6               no: cpu, error, mismatch
ratio50  s2w     1.4            88.86      fast -40 C  -2.4         74.38         1.312        2.29   -60.1                --
ratio50  s2w     1.7            118.22     fast -40 C  -2.41        99.16         1.437        2.45   -92.0                no: cpu, error, mismatch
=======  ======  =============  =========  ==========  ===========  ============  ===========  =====  ===================  =================================

Best pair fall50 with s1w by one corner gain, k = 1.59 (tt rows are zero by the perfect thermal fit):

======  =====  =========
Corner  T (C)  Error (%)
======  =====  =========
slow    -40    -1.04
slow    27     -0.52
slow    125    -0.42
fast    -40    0.37
fast    27     0.02
fast    125    -0.18
sf      -40    -2.13
sf      27     0.43
sf      125    -1.1
fs      -40    -0.83
fs      27     -2.01
fs      125    1.66
======  =====  =========

The same pair by the pick at a VPS limit of 1.70 V: thermal gain 0.762, offset 1.7060 V, corner gain 2.720:

======  =====  =========  =======  ==========  ===========  =========
Corner  T (C)  VTHRM (V)  VPS (V)  VCTRL (mV)  Needed (mV)  Error (%)
======  =====  =========  =======  ==========  ===========  =========
tt      -40    2.341      1.505    74.8        248.7        145.34
tt      -15    2.309      1.526    186.8       288.0        79.68
tt      10     2.276      1.544    291.8       328.6        28.68
tt      27     2.253      1.555    360.2       357.0        -2.42
tt      60     2.208      1.574    488.9       413.9        -55.84
tt      90     2.166      1.589    602.4       467.7        -94.26
tt      125    2.116      1.605    732.1       533.0        -131.01
slow    -40    2.342      1.498    54.0        234.0        135.7
slow    27     2.254      1.547    337.8       342.8        3.64
slow    125    2.117      1.597    708.9       519.0        -118.52
fast    -40    2.341      1.512    96.0        262.5        145.7
fast    27     2.253      1.563    382.9       370.5        -9.9
fast    125    2.116      1.613    755.5       546.3        -142.88
sf      -40    2.34       1.477    -0.1        198.9        140.07
sf      27     2.252      1.523    275.8       308.3        22.65
sf      125    2.115      1.572    643.5       481.8        -105.27
fs      -40    2.342      1.534    152.2       296.0        128.31
fs      27     2.254      1.586    445.6       404.9        -32.39
fs      125    2.117      1.638    821.1       586.3        -149.82
======  =====  =========  =======  ==========  ===========  =========
