* Late over early ringing
* Ringing is taken about the straight line that best fits each window, so the
* slow recovery of the bias and coupling nodes after a kick is not counted as
* ringing while any oscillation is.
.control
run

* kicks at 200 ns (input) and 300 ns (supply)
let kicks = vector(2)
let kicks[0] = 200n
let kicks[1] = 300n
let ratios = vector(2)
let k = 0
while k < 2
  let early = vector(2)
  let late = vector(2)
  let side = 0
  while side < 2
    if side = 0
      let wave = v(outp)
    else
      let wave = v(outn)
    end

    * early window 1 to 3 ns after the kick, late window 15 to 20 ns after it
    let span = 0
    while span < 2
      if span = 0
        let t_from = kicks[k] + 1n
        let t_to = kicks[k] + 3n
      else
        let t_from = kicks[k] + 15n
        let t_to = kicks[k] + 20n
      end
      let t_mid = (t_from + t_to)/2
      let t_len = t_to - t_from
      let wave_t = wave*(time - t_mid)
      meas tran area0 integ wave from=t_from to=t_to
      meas tran area1 integ wave_t from=t_from to=t_to
      let residual = wave - area0/t_len - 12*area1/t_len^3*(time - t_mid)
      meas tran swing pp residual from=t_from to=t_to
      if span = 0
        let early[side] = swing
      else
        let late[side] = swing
      end
      let span = span + 1
    end
    let side = side + 1
  end
  let ratios[k] = vecmax(late)/vecmax(early)
  let k = k + 1
end
let ring_ratio = vecmax(ratios)
print ring_ratio
.endc
