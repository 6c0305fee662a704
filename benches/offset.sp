fogquad comparator offset, gain and decision time

* SUPPLY AND CONTROLS
* pre stays low, so the operating point holds a settled preamplifier and each
* transient covers only the sense edge and the latch.
vdd vdd 0 {vdd}
vprein prein 0 0
vsaein saein 0 pulse(0 {vdd} 0.1n 50p 50p 20n 40n)
vpdin pdin 0 0
xbpre pre prein vdd 0 sg13g2_buf_1
xbsae sae saein vdd 0 sg13g2_buf_1
xbpd pd pdin vdd 0 sg13g2_buf_1

* INPUT NODES
* Each input sees a node like bd: about 5 kOhm of cell and mux, and 100 fF.
vinp srcp 0 0.2
vinn srcn 0 0.2
xrsp srcp inp 0 rppd w=1u l=19u b=0 m=1
xrsn srcn inn 0 rppd w=1u l=19u b=0 m=1
xcnp inp 0 cparasitic c=100f
xcnn inn 0 cparasitic c=100f

* DEVICE UNDER TEST
xdut vdd 0 inp inn pre sae pd t rsv comparator

* LOADS
* t drives the decoder gates and rsv the done gate, each about 30 um of wire away
xlt tl t vdd 0 sg13g2_inv_1
xlr rl rsv vdd 0 sg13g2_inv_1
xct t 0 cparasitic c=5f
xcr rsv 0 cparasitic c=5f

* The SR latch has no defined state in the operating point. Newton from zero
* does not converge here, so the operating point goes straight to gmin stepping.
.nodeset v(t)=0
.options noopiter

.control
save v(vdd) v(sae) v(t) v(rsv) v(xdut.op) v(xdut.om)
set outfile = offset.txt
set span = 0.025
set steps = 8
set overdrive = 0.02

* Decisions near the trip point regenerate slowly, so each transient runs
* 1.4 ns past the sense edge before t is read.
set tstop = 1.5e-9
echo "span = $span" > $outfile
echo "overdrive = $overdrive" >> $outfile

set index = 0
foreach cm 0.13 0.21 0.30
  echo "cm{$index} = $cm" >> $outfile

  * BISECTION
  set low = -$span
  set high = $span
  set count = 0
  while $count < $steps
    let middle = ( $low + $high ) / 2
    let vp = $cm + middle / 2
    let vn = $cm - middle / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 1p $tstop 0 20p
    let last = length(time) - 1
    let decided = v(t)[last] - v(vdd)[0] / 2
    if decided > 0
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let count = $count + 1
    set count = "$&count"
  end
  echo "low_cm{$index} = $low" >> $outfile
  echo "high_cm{$index} = $high" >> $outfile

  * OVERDRIVE RUNS
  foreach sign 1 -1
    if $sign > 0
      set side = up
    else
      set side = down
    end
    let vid = ( $low + $high ) / 2 + $sign * $overdrive
    let vp = $cm + vid / 2
    let vn = $cm - vid / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 1p $tstop 0 5p

    let spread = v(xdut.op)[0] - v(xdut.om)[0]
    echo "spread_{$side}_cm{$index} = $&spread" >> $outfile
    linearize v(sae) v(rsv) v(t) v(vdd)
    let half = v(vdd)[0] / 2
    let points = length(time)
    let step = time[1] - time[0]
    let tend = v(t)[points - 1]
    let supply = v(vdd)[0]
    echo "vdd_{$side}_cm{$index} = $&supply" >> $outfile
    echo "t_{$side}_cm{$index} = $&tend" >> $outfile

    * Both edges rise once in the window, so the count of samples below
    * half the supply locates each crossing on the uniform grid. A signal
    * that never crosses gets no line.
    let k = floor(points - mean(pos(v(sae) - half)) * points)
    if k > 0
      if k < points
        let crossing = time[k - 1] + step * (half - v(sae)[k - 1]) / (v(sae)[k] - v(sae)[k - 1])
        echo "sae_{$side}_cm{$index} = $&crossing" >> $outfile
      end
    end
    let k = floor(points - mean(pos(v(rsv) - half)) * points)
    if k > 0
      if k < points
        let crossing = time[k - 1] + step * (half - v(rsv)[k - 1]) / (v(rsv)[k] - v(rsv)[k - 1])
        echo "rsv_{$side}_cm{$index} = $&crossing" >> $outfile
      end
    end
    destroy all
  end

  let index = $index + 1
  set index = "$&index"
end

* CPU TIME
rusage time
.endc

.end
