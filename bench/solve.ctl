* ==============================================================================
* solve.ctl   Operating point of the held benches, control lines
* ==============================================================================
* The closed loop has a second state with the outputs at vdd. If the solver
* lands there, the operating point is solved again with another gmin, which
* changes the path of gmin stepping but not the solution.
let attempt = 0
let solved = 0
while solved = 0
  let attempt = attempt + 1
.include bench/gmin.ctl
  if attempt > attempt_limit
    echo "Error: the held operating point stays latched"
    break
  end
  op
  let output_level = 0.5 * (v(op) + v(on))
  if output_level < (v(vdd) - 0.2)
    let solved = 1
  end
end
echo "op_attempts = $&attempt"
