* ============================================================================
* blocker.inc  two-tone desensitization search, shared by the blocker decks
* ============================================================================
* The including deck sets fblk and the control variables window_length,
* window_taper (0 for a coherent window, 1 for Blackman-Harris) and
* first_level (dBm).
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

* window
* It opens at 50 ns. The reference takes the same window as every level, so
* the filter's own settling cancels, and in 300 ns runs with a 100 ns window
* the desensitization at 0 dBm moved by under 0.02 dB for any start from
* 40 ns on. A weight of average 1 over the window keeps the amplitude scale.
set window_start = 50e-9
let window_stop = $window_start + $window_length
let record_start = $window_start - 1e-9
set window_end = $&window_stop

* blocker-free reference
alterparam pblk_dbm = -200
reset
tran 2p $window_end $&record_start 4p
wrdata ref.txt v(ifip) v(ifin)
let vif = v(ifip) - v(ifin)
let angle = 2*pi*(time - $window_start)/$window_length
let weight = 1 + $window_taper*((0.35875 - 0.48829*cos(angle) + 0.14128*cos(2*angle) - 0.01168*cos(3*angle))/0.35875 - 1)
let vcos = vif*weight*cos(2*pi*1.6e9*time)
let vsin = vif*weight*sin(2*pi*1.6e9*time)
meas tran refcos avg vcos from=$window_start to=$window_end
meas tran refsin avg vsin from=$window_start to=$window_end
let reference = 2*sqrt(refcos^2 + refsin^2)
set reference = $&reference

* Levels start at first_level and move upwards while the tone holds within
* 1 dB and downwards otherwise. Both searches start at 0 dBm, near the 1 dB
* point. The second level is aimed at 1.2 dB going up or 0.8 dB going down,
* with the desensitization in dB taken as proportional to the blocker power,
* so that it closes the bracket at once. Later levels are extrapolated from
* the last two, with the desensitization a power law of the blocker power.
* Every move is kept between 2 and 10 dB. Once the 1 dB point is bracketed the
* search stops, and it takes at most four levels. No level is run above
* +10 dBm or below -40 dBm, where the post script reports the last level as a
* bound. It takes every figure from the records.
set level = $first_level
set step = 10
set count = 0
set previous_level = 0
set previous_desense = 0
while $count < 4
  alterparam pblk_dbm = $level
  reset
  tran 2p $window_end $&record_start 4p
  let level_dbm = 0*time + $level
  let count = $count + 1
  set count = $&count
  wrdata blk{$count}.txt v(ifip) v(ifin) level_dbm
  let vif = v(ifip) - v(ifin)
  let angle = 2*pi*(time - $window_start)/$window_length
  let weight = 1 + $window_taper*((0.35875 - 0.48829*cos(angle) + 0.14128*cos(2*angle) - 0.01168*cos(3*angle))/0.35875 - 1)
  let vcos = vif*weight*cos(2*pi*1.6e9*time)
  let vsin = vif*weight*sin(2*pi*1.6e9*time)
  meas tran levcos avg vcos from=$window_start to=$window_end
  meas tran levsin avg vsin from=$window_start to=$window_end
  let desense = 20*log10($reference/(2*sqrt(levcos^2 + levsin^2)))
  echo "level $level dBm: desense $&desense dB"

  if $count = 1
    if desense >= 1
      set step = -10
    end
  else
    if $step > 0
      if desense >= 1
        break
      end
    else
      if desense < 1
        break
      end
    end
  end

  let move = $step
  if $count = 1
    if desense > 0.01
      let move = 10*log10(1.2/desense)
      if $step < 0
        let move = 10*log10(0.8/desense)
      end
    end
  end
  if $count > 1
    if desense > 0.01
      if $previous_desense > 0.01
        let slope = (log10(desense) - log10($previous_desense))/($level - $previous_level)
        if abs(slope) > 1e-3
          let move = -log10(desense)/slope
        end
      end
    end
  end
  if $step > 0
    if move < 2
      let move = 2
    end
    if move > 10
      let move = 10
    end
  else
    if move > -2
      let move = -2
    end
    if move < -10
      let move = -10
    end
  end
  set previous_level = $level
  set previous_desense = $&desense
  let next = $level + move
  set level = $&next
  if $level > 10
    break
  end
  if $level < -40
    break
  end
end
.endc
