// Time-step bound across a regenerative pair, for the converter decks only.
// While EN is high and the pair is neither reset high nor decided, no step may
// exceed TBOUND, so every latch decision is taken in steps shorter than its
// regeneration time constant. The module draws no current.

`include "disciplines.vams"

module stepguard(a, b, en);
  inout a, b, en;
  electrical a, b, en;

  parameter real tbound = 10e-12 from (0:inf);
  parameter real decided = 0.5 from (0:inf);
  parameter real reset_level = 1.0;
  parameter real enable_level = 0.5;

  analog begin
    if (V(en) > enable_level && abs(V(a) - V(b)) < decided && (V(a) < reset_level || V(b) < reset_level))
      $bound_step(tbound);
  end
endmodule
