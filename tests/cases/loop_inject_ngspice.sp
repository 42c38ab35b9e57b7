double injection case: two linear loops of known gain, injected as benches/ac_buf.sp injects the followers
* Test input for tests/test_loop_post.py (not a circuit of the IP: ideal controlled sources stand in
* for the amplifier). Each loop: an inverting amplifier -A0/(1 + s/p1) (VCVS, R1 C1, unity
* buffer) drives its output OUT through RO with CL to ground; OUT returns to the amplifier's input G
* through the injection node INM, as a follower's output returns to its inverting input: VIJ in
* series from INM to OUT, IIJ into INM, VIX (0 V) from INM to G, CIN from G to ground. Loop E:
* A0 = 1000, p1 = 1/(2 pi 1 Meg 1.6 nF) ~ 100 Hz, RO = 10 k, CL = 1 pF, CIN = 0.2 pF;
* loop O: A0 = 3000, RO = 30 k, CL = 5 pF, CIN = 1 pF. The same runs, vectors and meta lines as
* the bench (one loop injected at a time), for one level (tag 025) and two configurations that
* swap nothing (loads written 7 and 0 for E, 0 and 7 for O).
ee1 ne1 0 ge 0 -1000
re1 ne1 me 1meg
ce1 me 0 1.6n
ee2 ne2 0 me 0 1
reo ne2 oute 10k
cle oute 0 1p
vije inme oute dc 0 ac 1
iije 0 inme dc 0 ac 0
vixe inme ge dc 0
cine ge 0 0.2p
eo1 no1 0 go 0 -3000
ro1 no1 mo 1meg
co1 mo 0 1.6n
eo2 no2 0 mo 0 1
roo no2 outo 30k
clo outo 0 5p
vijo inmo outo dc 0 ac 1
iijo 0 inmo dc 0 ac 0
vixo inmo go dc 0
cino go 0 1p
.control
set numdgt=12
foreach k 0 1
  alter vije acmag=1
  alter iije acmag=0
  alter vijo acmag=0
  alter iijo acmag=0
  ac dec 40 1 1e9
  set pev = $curplot
  alter vije acmag=0
  alter iije acmag=1
  ac dec 40 1 1e9
  set pei = $curplot
  alter iije acmag=0
  alter vijo acmag=1
  ac dec 40 1 1e9
  set pov = $curplot
  alter vijo acmag=0
  alter iijo acmag=1
  ac dec 40 1 1e9
  let vye = {$pev}.v(oute)
  let vxe = {$pev}.v(inme)
  let iye = {$pei}.i(vije)
  let ixe = {$pei}.i(vixe)
  let vyo = {$pov}.v(outo)
  let vxo = {$pov}.v(inmo)
  let iyo = i(vijo)
  let ixo = i(vixo)
  wrdata loop_025_{$k}.dat vye vxe iye ixe vyo vxo iyo ixo
end
echo "meta configs 2"
echo "meta loads_e 7,0"
echo "meta loads_o 0,7"
echo "meta levels 025"
echo "meta refresh_failed 0"
.endc
.end
