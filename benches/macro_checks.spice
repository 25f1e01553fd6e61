* Checks of the whole-macro benches (search, energy and standby), after their run
*
* Reads the expected results that scripts/deck.py writes into the bench's include from its
* case: search_at (start of each search's slot), want_K (MATCH_0 to MATCH_15, HIT and ADDR_0
* to ADDR_3 of search K), stored_W (d1 and d2 of each bit of word W at the end) and stored_at,
* and the bench's own words and bits (0 to 15).
* Leaves errors (wrong outputs, wrong stored bits and entries of the wrong length), margin (mV)
* and margins (the number of searches with both matching and missing words) for the bench
* to print.

.control
meas tran vdd_level find v(vdd_array) at=1n
let half = vdd_level/2
* 1 where a node read as level is on the side of half that want gives (1 high, 0 low)
define right(level, want) want*(level gt half) + (1 - want)*(level lt half)
* Each check counts as an error until it passes, so a node that could not be read counts.
let errors = 0
let margins = 0
let margin = 1e6

* each search of the case, K from 0; foreach, as ngspice can't index a vector of one entry
let k = 0
foreach slot_start $&search_at
  let start = $slot_start
  * a missing entry, or one of the wrong length, counts as an error
  let errors = errors + 1
  let errors = errors - (length(want_{$&k}) eq 21)
  let want = want_{$&k}
  * the match lines when MLC falls at the controllers, 3 to 8 ns into the slot (P1 ends at
  * 5 ns; the window ends earlier with WIN high)
  let from = start + 3e-9
  let to = start + 8e-9
  let errors = errors + 1
  meas tran t_mlc_{$&k} when v(xdut.xarray.mlc)=$&half fall=1 from=$&from to=$&to
  let errors = errors - (t_mlc_{$&k} gt from)
  let t_mlc = t_mlc_{$&k}
  let levels = vector(16)
  foreach w $&words
    meas tran ml_{$&k}_{$w} find v(xdut.xarray.xw{$w}_ml) at=$&t_mlc
    let levels[$w] = ml_{$&k}_{$w}
  end
  * margin: the lowest matching line minus the highest missing one, where both kinds occur
  let kept = want[0,15]
  if vecmax(kept) gt 0 and vecmin(kept) lt 1
    let margin_k = 1000*(vecmin(levels + 10*(1 - kept)) - vecmax(levels - 10*kept))
    if margin_k lt margin
      let margin = margin_k
    end
    let margins = margins + 1
  end
  * outputs 2 ns after the clock edge that ends the search's slot
  let at = start + 12e-9
  foreach w $&words
    meas tran match_{$&k}_{$w} find v(MATCH_{$w}) at=$&at
    let errors = errors + 1
    let errors = errors - right(match_{$&k}_{$w}, want[$w])
  end
  meas tran hit_{$&k} find v(HIT) at=$&at
  let errors = errors + 1
  let errors = errors - right(hit_{$&k}, want[16])
  foreach b 0 1 2 3
    meas tran addr_{$&k}_{$b} find v(ADDR_{$b}) at=$&at
    let errors = errors + 1
    let errors = errors - right(addr_{$&k}_{$b}, want[17 + $b])
  end
  let k = k + 1
end

* stored table at the end: the writes, the invalidate, and every other word kept
foreach w $&words
  let errors = errors + 1
  let errors = errors - (length(stored_{$w}) eq 32)
  let stored = stored_{$w}
  foreach b $&bits
    meas tran d1_{$w}_{$b} find v(xdut.xarray.xw{$w}_x{$b}_d1) at=$&stored_at
    meas tran d2_{$w}_{$b} find v(xdut.xarray.xw{$w}_x{$b}_d2) at=$&stored_at
    let errors = errors + 2
    let errors = errors - right(d1_{$w}_{$b}, stored[2*$b])
    let errors = errors - right(d2_{$w}_{$b}, stored[2*$b + 1])
  end
end
.endc
