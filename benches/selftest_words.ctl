* SERIAL WORDS
* Each word is framed by the header's leading 1 and read at the middle of each 1 us bit.
meas tran supply find v(vdd) at=1u
let half = supply / 2
let windows = vector(3)
let windows[0] = t_test1
let windows[1] = t_test2
let windows[2] = t_stop
let words = vector(2)
let found = 0
let run = 0
while run < 2
  let first = windows[run]
  let last = windows[run + 1] - 9u
  let sync = -1
  meas tran sync when v(sdo)=$&half rise=1 from=$&first to=$&last
  if sync > 0
    let word = 0
    let k = 0
    while k < 8
      let tbit = sync + (k + 0.5) * 1u
      meas tran level find v(sdo) at=$&tbit
      let word = word * 2 + (level gt half)
      let k = k + 1
    end
    let tbit = sync + 8.5u
    meas tran finished find v(done) at=$&tbit
    if finished gt half
      let words[run] = word
      let found = found + 1
    end
  end
  let run = run + 1
end

if found = 2
  let word1 = words[0]
  let word2 = words[1]
  let pass = (word1 eq 175) and (word2 eq 175)
  echo "word1 = $&word1"
  echo "word2 = $&word2"
  echo "pass = $&pass"
else
  echo "sdo gave $&found complete words out of 2, so no pass figure"
end
