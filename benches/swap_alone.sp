Lavix weight swap alone, on-resistance of every switch at the weight pin levels
.include spice/weight_swap.spice

.param state=0 flip=0

Vdd vdd 0 {vdd}
Vswap swap 0 {state*vdd}

* weight pins at w = +1 (flip = 0) or w = -1 (flip = 1)
Vwp1 wp1 0 {0.3+0.1*(1-2*flip)}
Vwp2 wp2 0 {0.3+0.1*(1-2*flip)}
Vwp3 wp3 0 {0.3+0.1*(1-2*flip)}
Vwp4 wp4 0 {0.3+0.1*(1-2*flip)}
Vwp5 wp5 0 {0.3+0.1*(1-2*flip)}
Vwp6 wp6 0 {0.3+0.1*(1-2*flip)}
Vwp7 wp7 0 {0.3+0.1*(1-2*flip)}
Vwp8 wp8 0 {0.3+0.1*(1-2*flip)}
Vwn1 wn1 0 {0.3-0.1*(1-2*flip)}
Vwn2 wn2 0 {0.3-0.1*(1-2*flip)}
Vwn3 wn3 0 {0.3-0.1*(1-2*flip)}
Vwn4 wn4 0 {0.3-0.1*(1-2*flip)}
Vwn5 wn5 0 {0.3-0.1*(1-2*flip)}
Vwn6 wn6 0 {0.3-0.1*(1-2*flip)}
Vwn7 wn7 0 {0.3-0.1*(1-2*flip)}
Vwn8 wn8 0 {0.3-0.1*(1-2*flip)}

* 1 uA into every array side, through whichever switch is on
Ip1 0 wsp1 1u
Ip2 0 wsp2 1u
Ip3 0 wsp3 1u
Ip4 0 wsp4 1u
Ip5 0 wsp5 1u
Ip6 0 wsp6 1u
Ip7 0 wsp7 1u
Ip8 0 wsp8 1u
In1 0 wsn1 1u
In2 0 wsn2 1u
In3 0 wsn3 1u
In4 0 wsn4 1u
In5 0 wsn5 1u
In6 0 wsn6 1u
In7 0 wsn7 1u
In8 0 wsn8 1u

Xdut vdd 0 swap wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8
+ wsp1 wsp2 wsp3 wsp4 wsp5 wsp6 wsp7 wsp8
+ wsn1 wsn2 wsn3 wsn4 wsn5 wsn6 wsn7 wsn8 weight_swap

.control
let straight_ohm = 0
let swapped_ohm = 0
foreach state 0 1
  foreach flip 0 1
    alterparam state = $state
    alterparam flip = $flip
    reset
    op

    * Each array side must sit on the pin that its on switch selects. A
    * switch left off, or the wrong one on, reads some 200 kOhm.
    let worst = 0
    foreach k 1 2 3 4 5 6 7 8
      if $state = 0
        let rp = abs(v(wsp$k) - v(wp$k)) / 1e-6
        let rn = abs(v(wsn$k) - v(wn$k)) / 1e-6
      else
        let rp = abs(v(wsp$k) - v(wn$k)) / 1e-6
        let rn = abs(v(wsn$k) - v(wp$k)) / 1e-6
      end
      if rp > worst
        let worst = rp
      end
      if rn > worst
        let worst = rn
      end
    end
    echo "swap_alone: swap $state, flip $flip, highest $&worst Ohm"
    if $state = 0
      if worst > straight_ohm
        let straight_ohm = worst
      end
    else
      if worst > swapped_ohm
        let swapped_ohm = worst
      end
    end
  end
end

let ron_max_ohm = straight_ohm
if swapped_ohm > ron_max_ohm
  let ron_max_ohm = swapped_ohm
end
echo "straight_ohm = $&straight_ohm"
echo "swapped_ohm = $&swapped_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
