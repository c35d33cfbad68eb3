* bisection control of the constraint decks and of their synthetic test
* Every point runs its reference, the pass end and the fail end of its bracket, then halves the
* bracket. A trial passes on the output's levels and extreme first, and only then are its
* crossings measured, so no measure can fail. Every variable that outlives a transient is made
* here, before the first one, because a vector made after a transient belongs to that
* transient's plot and goes with destroy all.
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_sc values {{constrained_slews}} 0
compose pt_sk values {{clock_slews}} 0
compose pt_lo values {{bracket_lows}} 0
let npt = {{points}}
let ntrial = {{iterations}} + 3
let width = {{bracket_width}}
let xref = {{reference_x}}
let vold = {{vold}}
let vnew = {{vnew}}
let vband = {{vband}}
let timed = {{timed}}
let use_extreme = {{use_extreme}}
let settled_window = {{settled_window}}
let limit = {{delay_limit}}
let k = 0
let n = 0
let sc = 0
let sk = 0
let xlo = 0
let xhi = 0
let x = 0
let xpass = 0
let xfail = 0
let dref = 0
let twin = 0
let broken = 0
{{declarations}}
while k lt npt
  let sc = pt_sc[k]
  let sk = pt_sk[k]
  let xlo = pt_lo[k]
  let xhi = xlo + width
  let xpass = xhi
  let xfail = xlo
  let broken = 0
{{point}}
  let twin = tpre
  let n = 0
  while n lt ntrial
    * reference, pass end, fail end, then the middle of the bracket
    let x = xref
    if n eq 1
      let x = xhi
    end
    if n eq 2
      let x = xlo
    end
    if n ge 3
      let x = (xpass + xfail) / 2
    end
{{transient}}
    let good = (abs(qpre - vold) le vband) and (abs(qend - vnew) le vband)
    let timing = 0

    * a trial is held to the window that its reference settled in
    if n gt 0
{{extreme}}
      if use_extreme
        let good = good and (abs(qext - vnew) le vband)
      end
    end
    if good and timed
      let timing = 1
{{crossings}}
    end

    * the reference sets the delay limit and the window for its own check and every trial
    if n eq 0
      if timing
        let dref = delay
        if settled_window
          let twin = tc + limit * settle
        end
      end
{{extreme}}
      if use_extreme
        let good = good and (abs(qext - vnew) le vband)
      end
    end

    let pass = good
    if n gt 0
      if timing
        let pass = delay le limit * dref
      end
    end
    if timing
      echo "HC try $&k $&n x=$&x qpre=$&qpre qend=$&qend qext=$&qext delay=$&delay settle=$&settle pass=$&pass"
    else
      echo "HC try $&k $&n x=$&x qpre=$&qpre qend=$&qend qext=$&qext pass=$&pass"
    end

    * a bracket that does not hold the answer is an error, not a value
    if n eq 0
      if pass eq 0
        echo "Error: the reference of point $&k fails its own criterion"
        let broken = 1
      end
    end
    if n eq 1
      if pass eq 0
        echo "Error: point $&k fails at the pass end of its bracket, x = $&x"
        let broken = 1
      end
    end
    if n eq 2
      if pass
        echo "Error: point $&k passes at the fail end of its bracket, x = $&x"
        let broken = 1
      end
    end
    if n ge 3
      if pass
        let xpass = x
      else
        let xfail = x
      end
    end
    destroy all
    let n = n + 1
    if broken
      let n = ntrial
    end
  end
  if broken eq 0
    echo "HC answer $&k x=$&xpass"
  end
  let k = k + 1
end
