* bisection control of the constraint decks and of their synthetic test
* Every point runs its reference and then searches its window for the constrained time x, which
* passes above the answer and fails below it. The first point of a deck takes its whole window.
* Every later point starts from a bracket around the answer that its neighbours predict, and the
* bracket is widened, its step doubling, until its pass end passes and its fail end fails. A point
* whose bracket cannot be made so within its window or within the widening count fails. The
* bracket is then halved down to the resolution. A trial passes on the output's levels and extreme
* first, and only then are its crossings measured, so no measure can fail. Every variable that
* outlives a transient is made here, before the first one, because a vector made after a
* transient belongs to that transient's plot and goes with destroy all.
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_sc values {{constrained_slews}} 0
compose pt_sk values {{clock_slews}} 0
compose pt_lo values {{bracket_lows}} 0
compose pt_na values {{along}} 0
compose pt_nb values {{across}} 0
compose pt_nc values {{corner}} 0
compose ans values {{answers}} 0
let npt = {{points}}
let ntrial = {{trial_limit}}
let width = {{bracket_width}}
let half = {{half_width}}
let gap = {{resolution}}
let maxwiden = {{widenings}}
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
let wlo = 0
let whi = 0
let na = 0
let nb = 0
let nc = 0
let centre = 0
let x = 0
let xpass = 0
let xfail = 0
let known_pass = 0
let known_fail = 0
let step = 0
let widened = 0
let role = 0
let spread = 0
let searching = 0
let dref = 0
let twin = 0
let broken = 0
{{declarations}}
while k lt npt
  let sc = pt_sc[k]
  let sk = pt_sk[k]
  let wlo = pt_lo[k]
  let whi = wlo + width
  let na = pt_na[k]
  let nb = pt_nb[k]
  let nc = pt_nc[k]

  * the whole window, or a bracket around the neighbours' prediction kept inside it
  if na lt 0
    let xfail = wlo
    let xpass = whi
    let step = width
  else
    let centre = ans[na]
    if nb ge 0
      let centre = centre + ans[nb] - ans[nc]
    end
    if centre lt wlo + half
      let centre = wlo + half
    end
    if centre gt whi - half
      let centre = whi - half
    end
    let xfail = centre - half
    let xpass = centre + half
    let step = 2 * half
  end
  let known_pass = 0
  let known_fail = 0
  let widened = 0
  let broken = 0
  let searching = 1
{{point}}
  let twin = tpre
  let n = 0
  while searching
    * 0 reference, 1 pass end, 2 fail end, 3 middle of the bracket
    let role = 3
    if known_fail eq 0
      let role = 2
    end
    if known_pass eq 0
      let role = 1
    end
    if n eq 0
      let role = 0
    end
    let x = (xpass + xfail) / 2
    if role eq 0
      let x = xref
    end
    if role eq 1
      let x = xpass
    end
    if role eq 2
      let x = xfail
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

    * a bracket that cannot be made to hold the answer is an error, not a value
    if role eq 0
      if pass eq 0
        echo "Error: the reference of point $&k fails its own criterion"
        let broken = 1
      end
    end
    if role eq 1
      if pass
        let known_pass = 1
      else
        if xpass ge whi
          echo "Error: point $&k fails at the pass end of its window, x = $&x"
          let broken = 1
        else
          if widened ge maxwiden
            echo "Error: point $&k fails at the pass end of its bracket after $&widened widenings, x = $&x"
            let broken = 1
          else
            let xfail = xpass
            let known_fail = 1
            let step = 2 * step
            let xpass = xfail + step
            if xpass gt whi
              let xpass = whi
            end
            let widened = widened + 1
          end
        end
      end
    end
    if role eq 2
      if pass eq 0
        let known_fail = 1
      else
        if xfail le wlo
          echo "Error: point $&k passes at the fail end of its window, x = $&x"
          let broken = 1
        else
          if widened ge maxwiden
            echo "Error: point $&k passes at the fail end of its bracket after $&widened widenings, x = $&x"
            let broken = 1
          else
            let xpass = xfail
            let known_pass = 1
            let step = 2 * step
            let xfail = xpass - step
            if xfail lt wlo
              let xfail = wlo
            end
            let widened = widened + 1
          end
        end
      end
    end
    if role eq 3
      if pass
        let xpass = x
      else
        let xfail = x
      end
    end
    destroy all
    let n = n + 1
    if broken
      let searching = 0
    end
    if known_pass and known_fail
      let spread = xpass - xfail
      if spread le gap
        let searching = 0
      end
    end
    if searching
      if n ge ntrial
        echo "Error: point $&k has run all $&ntrial of its trials"
        let broken = 1
        let searching = 0
      end
    end
  end
  if broken eq 0
    let ans[k] = xpass
    echo "HC answer $&k x=$&xpass"
  end
  let k = k + 1
end
