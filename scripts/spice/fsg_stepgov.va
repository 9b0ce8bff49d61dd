// fsg_stepgov: a device that only bounds the simulator's time step, so that a characterization transient
// takes fine steps while the output switches and coarse ones elsewhere (ngspice takes one largest step
// for a whole run, and its truncation control does not see the kit's OSDI charges). It contributes
// nothing to the circuit, neither current nor charge, so it moves no node and adds nothing to the
// simulator's own step control; its terminal only places it.
//  - H1 inside [T1A, T1B] (the output's first edge) and H2 inside [T2A, T2B] (its second edge);
//  - at most HR inside [R1A, R1B] and [R2A, R2B] (the input's two ramps, for a simulator that is given
//    the input without breakpoints at its corners: the VACASK bench);
//  - HCOARSE elsewhere; a step that would cross into a window ends at its start.
// A window left at its default (-1, -1) is never entered.
`include "disciplines.vams"

module fsg_stepgov(y);
  inout y;
  electrical y;
  parameter real h1 = 1 from (0:inf);
  parameter real h2 = 1 from (0:inf);
  parameter real hr = 1 from (0:inf);
  parameter real hcoarse = 1 from (0:inf);
  parameter real t1a = -1, t1b = -1, t2a = -1, t2b = -1;
  parameter real r1a = -1, r1b = -1, r2a = -1, r2b = -1;
  real t, h;
  analog begin
    t = $abstime;
    h = hcoarse;
    if (t >= t1a && t <= t1b)
      h = h1;
    else if (t >= t2a && t <= t2b)
      h = h2;
    else if (t < t1a && t1a - t < h)
      h = max(t1a - t, h1);
    else if (t > t1b && t < t2a && t2a - t < h)
      h = max(t2a - t, h2);
    if ((t >= r1a && t <= r1b) || (t >= r2a && t <= r2b))
      h = min(h, hr);
    else if (t < r1a && r1a - t < h)
      h = max(r1a - t, hr);
    else if (t < r2a && r2a - t < h)
      h = max(r2a - t, hr);
    $bound_step(h);
  end
endmodule
