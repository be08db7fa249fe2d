* model network: linear part of the IP with every switch held off
* ============================================================================
* model_network.sp  network matrices and noise for the harmonic-gain model
* ============================================================================
* The model script appends the .control block, which steps one unit source
* at a time over the harmonic frequencies.
.include spice/mfe_top.spice
.include benches/trim.inc

* ----------------------------------------------------------------------------
* supplies and trim pins
* ----------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddlo  vddlo  0 {vdd}
vt0    t0     0 {vdd*trim_b0}
vt1    t1     0 {vdd*trim_b1}
vt2    t2     0 {vdd*trim_b2}
vt3    t3     0 {vdd*trim_b3}
vt4    t4     0 {vdd*trim_b4}

* ----------------------------------------------------------------------------
* IP without its LO path
* ----------------------------------------------------------------------------
* The source and the filter loads are noiseless, because the model adds the
* source noise at 290 K and the loads stand for the next stage.
vrf    rfsrc  0     dc 0 ac 0
rrf    rfsrc  rf    50 noisy=0

xrfin  rf     rfc   vcmw 0 mfe_rfin
xvcm   vcmw   nbias vdd vddlo 0 mfe_vcm
* phase inputs low, so every driver holds its switch gate at vss
xcore  rfc    if0   if1  if2  if3  0 0 0 0 vddlo 0 mfe_core
xifi   if0    if2   ifip ifin t0 t1 t2 t3 t4 vcmw 0 mfe_ifport
xifq   if1    if3   ifqp ifqn t0 t1 t2 t3 t4 vcmw 0 mfe_ifport

xfi    ifip   ifin  oip  oin  bvd_filter
rli    oip    oin   200 noisy=0
xfq    ifqp   ifqn  oqp  oqn  bvd_filter
rlq    oqp    oqn   200 noisy=0

* unit current into each node that a switch or an output meets
irfc   0      rfc   dc 0 ac 0
iif0   0      if0   dc 0 ac 0
iif1   0      if1   dc 0 ac 0
iif2   0      if2   dc 0 ac 0
iif3   0      if3   dc 0 ac 0
iouti  oin    oip   dc 0 ac 0
ioutq  oqn    oqp   dc 0 ac 0

* ----------------------------------------------------------------------------
* noise checks
* ----------------------------------------------------------------------------
* centre-tap feed resistor alone
xrchk  nr     0     0 rhigh w=1u l=3.3u b=0
irchk  0      nr    dc 0 ac 0

* coil alone, centre tap grounded
xcchk  cp     cn    0 mfe_coil
icchk  cn     cp    dc 0 ac 0

* one switch on at the replica common mode, drain held by a noiseless 1 kohm
* The source follows vcm through a noiseless low-pass, because the bias noise
* on vcm would otherwise count as switch noise.
vsgate sgate  0     {vdd}
esrc   sfeed  0     vcmw 0 1
rsflt  sfeed  ssrc  1k noisy=0
csflt  ssrc   0     1
xschk  sdrn   sgate ssrc 0 sg13_lv_nmos w=175u l=0.13u ng=70
rschk  sdrn   ssrc  1k noisy=0
ischk  0      sdrn  dc 0 ac 0
