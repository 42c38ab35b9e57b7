dabtapfilter wtrack: the write TG's on-resistance over the input range (review finding DR-8)
* One hold slot's write TG (the tg cell as the hold bank sizes it: 11 um NMOS in 4 fingers, 1 um
* PMOS), its gates from kit inverters, 1 mV across it at seven levels from 0.14 to 0.36 V. Figures:
* R_on at mid-range (0.25 V), the largest R_on, its spread (max/min), and the tracking distortion it implies on a 10 pF slot at
* fs/20 of fast mode: HD2 ~ (w R C (Rmax - Rmin) / R) / 2, an estimate for a 0.1 V sine.
.param hs=1
VDD vdd 0 {vdd}
VON on_n 0 0
XI1 en on_n vdd 0 sg13g2_inv_2
XI2 en_n en vdd 0 sg13g2_inv_2
V1 a1 0 0.14
V2 a2 0 0.18
V3 a3 0 0.21
V4 a4 0 0.25
V5 a5 0 0.29
V6 a6 0 0.32
V7 a7 0 0.36
VB1 b1 a1 1m
VB2 b2 a2 1m
VB3 b3 a3 1m
VB4 b4 a4 1m
VB5 b5 a5 1m
VB6 b6 a6 1m
VB7 b7 a7 1m
XT1 a1 b1 en en_n vdd 0 tg wn=11u wp=1u ng=4
XT2 a2 b2 en en_n vdd 0 tg wn=11u wp=1u ng=4
XT3 a3 b3 en en_n vdd 0 tg wn=11u wp=1u ng=4
XT4 a4 b4 en en_n vdd 0 tg wn=11u wp=1u ng=4
XT5 a5 b5 en en_n vdd 0 tg wn=11u wp=1u ng=4
XT6 a6 b6 en en_n vdd 0 tg wn=11u wp=1u ng=4
XT7 a7 b7 en en_n vdd 0 tg wn=11u wp=1u ng=4
.control
op
let r = vector(7)
let r[0] = 1m / abs(i(VB1))
let r[1] = 1m / abs(i(VB2))
let r[2] = 1m / abs(i(VB3))
let r[3] = 1m / abs(i(VB4))
let r[4] = 1m / abs(i(VB5))
let r[5] = 1m / abs(i(VB6))
let r[6] = 1m / abs(i(VB7))
let ron_max_ohm = vecmax(r)
let ron_min_ohm = vecmin(r)
let ron_mid_ohm = r[3]
let spread = ron_max_ohm / ron_min_ohm
let hd2 = 2*3.14159265*100e3 * ron_max_ohm * 10p * (ron_max_ohm - ron_min_ohm) / ron_max_ohm / 2
let hd2_db = 20 * log10(hd2)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "spread = $&spread"
echo "hd2_db = $&hd2_db"
.endc
.end
