// fsg_stepgov: a sensing-only device that bounds ngspice's time step, so that a characterization
// transient takes fine steps while the output switches and coarse ones elsewhere (ngspice takes one
// largest step for a whole run, and its truncation control does not see the kit's OSDI charges).
// It draws no current from the nodes it watches.
//  - Windows: the largest step is H1 inside [T1A, T1B] (the output's first edge), H2 inside [T2A, T2B]
//    (its second edge) and HCOARSE elsewhere; a step that would cross into a window ends at its start.
//  - DV > 0: also at most DV volts per step on A (the switching input) and on Y (the output), for a
//    probe that has no estimate of the edges yet.
`include "disciplines.vams"

module fsg_stepgov(a, y);
  inout a, y;
  electrical a, y;
  electrical sa, sy;  // tau * dV/dt of A and Y
  parameter real h1 = 1e-12 from (0:inf);
  parameter real h2 = 1e-12 from (0:inf);
  parameter real hcoarse = 1e-10 from (0:inf);
  parameter real t1a = 0, t1b = 0, t2a = 0, t2b = 0;
  parameter real dv = 0 from [0:inf);
  parameter real tau = 1e-9 from (0:inf);
  real t, h, slope;
  analog begin
    I(sa) <+ V(sa);
    I(sa) <+ -tau * ddt(V(a));
    I(sy) <+ V(sy);
    I(sy) <+ -tau * ddt(V(y));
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
    if (dv > 0) begin
      slope = max(abs(V(sa)), abs(V(sy))) / tau;
      if (slope * h > dv)
        h = dv / slope;
    end
    $bound_step(h);
  end
endmodule
