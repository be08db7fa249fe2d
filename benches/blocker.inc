* ============================================================================
* blocker.inc  two-tone desensitization search, shared by the blocker decks
* ============================================================================
* The including deck sets fblk and the control variable window_end.
.include benches/ip.inc

* RF source, 50 ohm: tone at -30 dBm and blocker in series
.param pblk_dbm = -10
.param ablk = {2*sqrt(0.1*exp(0.2302585093*pblk_dbm))}
vrf    rfsrc  0     sin(0 20m 3.5g)
vblk   rfblk  rfsrc sin(0 {ablk} {fblk})
rrf    rfblk  rfs   50
vrfin  rfs    rf    0

* acoustic filters into 200 ohm
xfi    ifip   ifin  oip oin bvd_filter
rli    oip    oin   200
xfq    ifqp   ifqn  oqp oqn bvd_filter
rlq    oqp    oqn   200

.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin)

* blocker-free reference, 10 ns window
alterparam pblk_dbm = -200
reset
tran 2p 70n 59n 4p
wrdata ref.txt v(ifip) v(ifin)
let vif = v(ifip) - v(ifin)
let vcos = vif*cos(2*pi*1.6e9*time)
let vsin = vif*sin(2*pi*1.6e9*time)
meas tran refcos avg vcos from=60n to=70n
meas tran refsin avg vsin from=60n to=70n
let reference = 2*sqrt(refcos^2 + refsin^2)
set reference = $&reference

* Levels step by 10 dB from -10 dBm, upwards while the tone holds within
* 1 dB and downwards otherwise. Once the 1 dB point is bracketed, one more
* level is run halfway between, so a search takes at most five levels. The
* post script takes the figure from the records.
set level = -10
set step = 10
set count = 0
set fine = 0
while $count < 5
  alterparam pblk_dbm = $level
  reset
  tran 2p $window_end 59n 4p
  let level_dbm = 0*time + $level
  let count = $count + 1
  set count = $&count
  wrdata blk{$count}.txt v(ifip) v(ifin) level_dbm
  let vif = v(ifip) - v(ifin)
  let vcos = vif*cos(2*pi*1.6e9*time)
  let vsin = vif*sin(2*pi*1.6e9*time)
  meas tran levcos avg vcos from=60n to=$window_end
  meas tran levsin avg vsin from=60n to=$window_end
  let desense = 20*log10($reference/(2*sqrt(levcos^2 + levsin^2)))
  echo "level $level dBm: desense $&desense dB"

  if $fine = 1
    break
  end
  if $count = 1
    if desense >= 1
      set step = -10
    end
  end
  let crossed = 0
  if $count > 1
    if $step > 0
      if desense >= 1
        let crossed = 1
      end
    else
      if desense < 1
        let crossed = 1
      end
    end
  end
  if crossed = 1
    set fine = 1
    let next = $level - $step/2
  else
    let next = $level + $step
  end
  set level = $&next
  if $level > 10
    break
  end
  if $level < -40
    break
  end
end
.endc
