* The programme pins, static levels from .param cs<k> (sign), cm<k> (magnitude), cfu (CF in Cu),
* into the sequencer's input bridges, and reset. Included after benches/fixture.inc.
* reset: low for the first 4 ticks, released with a 1 ns edge
VRST rst_src 0 pwl(0 0 {4*tck} 0 {4*tck+1n} {vdd})
VC03 c0_3 0 {vdd*cs0}
VC02 c0_2 0 {vdd*floor(cm0/4)}
VC01 c0_1 0 {vdd*(floor(cm0/2)-2*floor(cm0/4))}
VC00 c0_0 0 {vdd*(cm0-2*floor(cm0/2))}
VC13 c1_3 0 {vdd*cs1}
VC12 c1_2 0 {vdd*floor(cm1/4)}
VC11 c1_1 0 {vdd*(floor(cm1/2)-2*floor(cm1/4))}
VC10 c1_0 0 {vdd*(cm1-2*floor(cm1/2))}
VC23 c2_3 0 {vdd*cs2}
VC22 c2_2 0 {vdd*floor(cm2/4)}
VC21 c2_1 0 {vdd*(floor(cm2/2)-2*floor(cm2/4))}
VC20 c2_0 0 {vdd*(cm2-2*floor(cm2/2))}
VC33 c3_3 0 {vdd*cs3}
VC32 c3_2 0 {vdd*floor(cm3/4)}
VC31 c3_1 0 {vdd*(floor(cm3/2)-2*floor(cm3/4))}
VC30 c3_0 0 {vdd*(cm3-2*floor(cm3/2))}
VC43 c4_3 0 {vdd*cs4}
VC42 c4_2 0 {vdd*floor(cm4/4)}
VC41 c4_1 0 {vdd*(floor(cm4/2)-2*floor(cm4/4))}
VC40 c4_0 0 {vdd*(cm4-2*floor(cm4/2))}
VC53 c5_3 0 {vdd*cs5}
VC52 c5_2 0 {vdd*floor(cm5/4)}
VC51 c5_1 0 {vdd*(floor(cm5/2)-2*floor(cm5/4))}
VC50 c5_0 0 {vdd*(cm5-2*floor(cm5/2))}
VC63 c6_3 0 {vdd*cs6}
VC62 c6_2 0 {vdd*floor(cm6/4)}
VC61 c6_1 0 {vdd*(floor(cm6/2)-2*floor(cm6/4))}
VC60 c6_0 0 {vdd*(cm6-2*floor(cm6/2))}
VCF3 cf_3 0 {vdd*floor(cfu/8)}
VCF2 cf_2 0 {vdd*(floor(cfu/4)-2*floor(cfu/8))}
VCF1 cf_1 0 {vdd*(floor(cfu/2)-2*floor(cfu/4))}
VCF0 cf_0 0 {vdd*(cfu-2*floor(cfu/2))}

