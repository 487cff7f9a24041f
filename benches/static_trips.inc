* STATIC TRIPS
* As the margin bench: fuse 2 selected in the operating point, one strobe at 60 ns, q read at 105 ns.
* mode 0 normal (t2k), 1 margin-blown (top), 2 margin-intact (t1k); the static strobe keeps the
* sequence's point count, with its trailing points after the run. The including deck declares
* supply_level, half, mode, step, low, high and middle before its first analysis, and leaves
* static_trip[mode] at 0 where a search stays at an end of its bracket.
compose static_low values 400 1000 150
compose static_high values 2000 4000 1000
compose static_steps values 12 13 11
let static_trip = vector(3) * 0
alter @vs1[pwl] = [ 0 0 81n 0 81.3n 0 ]
alter @vs2[pwl] = [ 0 $&supply_level 81n $&supply_level 81.3n $&supply_level ]
alter @vstrobe[pwl] = [ 0 0 60n 0 60.3n $&supply_level 100n $&supply_level 100.3n 0 200n 0 200.3n 0 201n 0 201.3n 0 ]
let mode = 0
while mode < 3
  alter vnormal dc = 0
  alter vmarginblown dc = 0
  alter vmarginintact dc = 0
  if mode = 0
    alter vnormal dc = $&supply_level
  end
  if mode = 1
    alter vmarginblown dc = $&supply_level
  end
  if mode = 2
    alter vmarginintact dc = $&supply_level
  end
  let low = static_low[mode]
  let high = static_high[mode]
  let step = 0
  while step < static_steps[mode]
    let middle = (low + high) / 2
    alter rfuse2 = $&middle
    tran 0.2n 110n
    meas tran q_static find v(q) at=105n
    if q_static > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if low > static_low[mode] & high < static_high[mode]
    let static_trip[mode] = (low + high) / 2
  end
  let mode = mode + 1
end
