* poplar-sense benches: the DAC code that cancels the dark current, found by the search's own
* trials, MSB first: a bit stays set while `out` is still below `ref` with it (the DAC does not
* yet sink all of the dark current and pedestal). Hand-written; .included by the decks that use
* benches/fixture.inc, after their circuit and before their own control section, which then
* runs with vcode at that code. Prints dark_code.
.control
set num_threads=1
set dcode = 0
set dbit = 32
repeat 6
  let trial = $dcode + $dbit
  alter vcode dc = $&trial
  op
  let trial = $dcode + $dbit
  let dd = v(out) - v(ref)
  if dd < 0
    set dcode = $&trial
  end
  let nbit = $dbit / 2
  set dbit = $&nbit
end
alter vcode dc = $dcode
echo "dark_code = $dcode"
.endc
