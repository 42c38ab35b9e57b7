* tg: CMOS transmission gate, sized per use (instance parameters wn, wp, l, ng).
* EN high closes it: the NMOS gate takes EN, the PMOS gate EN_N (a kit driver pair).
* Junction areas: diffusion 0.34 um long beside each finger, (ng+1)/2 diffusions a side
* (ng = 1: ad = as = W*0.34um, pd = ps = 2(W + 0.34um)).
.subckt tg A B EN EN_N VDD VSS wn=1u wp=1u l=0.13u ng=1
* NMOS carries the 0.15..0.36 V signals of the hold banks and taps, and half of mid-rail
XMN A EN B VSS sg13_lv_nmos w={wn} l={l} ng={ng}
+ ad={wn*0.34u*(ng+1)/(2*ng)} as={wn*0.34u*(ng+1)/(2*ng)}
+ pd={(wn/ng+0.34u)*(ng+1)} ps={(wn/ng+0.34u)*(ng+1)}
* PMOS carries the upper half (VOUT, VOCM at 0.6 V); its n-well on VDD
XMP A EN_N B VDD sg13_lv_pmos w={wp} l={l} ng={ng}
+ ad={wp*0.34u*(ng+1)/(2*ng)} as={wp*0.34u*(ng+1)/(2*ng)}
+ pd={(wp/ng+0.34u)*(ng+1)} ps={(wp/ng+0.34u)*(ng+1)}
.ends tg
