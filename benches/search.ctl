* the code that cancels the dark current, by the search's own trials, MSB first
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
