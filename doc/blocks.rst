Blocks and their ports
======================

Every analog block is one ``.subckt`` in its own file under ``cells/``. All
of them run from VDDA (1.08 to 1.32 V) and VSSA, and every logic level is 0
or VDDA. Differential signals sit about VCM = 0.6 V, with the full scale of
0.8 Vpp differential, so each side swings 0.4 to 0.8 V.

Clock phases
------------

CLK is 20 MHz with a 50 % duty cycle. φ1 follows CLK high and φ2 follows
CLK low, with non-overlap gaps of 1.0 to 1.5 ns at every corner. Odd stages
sample in φ1 and amplify in φ2, even stages the reverse. The flash samples
in φ1 like an odd stage.

=========  ===================================================================
Signal     Timing
=========  ===================================================================
p1, p2     non-overlapping phases (p1b, p2b are their complements)
p1e, p2e   early phases, rise with p1 / p2 and fall 0.3 ns ahead of them; they
           drive the summing-node reset switches, so sampling is bottom-plate
sto        inverse of p1e, delayed until stage 1's summing nodes are open;
           comparators of stages 1, 3, 5, 7 and the flash
ste        inverse of p2e, delayed the same; comparators of stages 2, 4, 6, 8
sela       same timing as sto; selects input pair a (odd stages) in every OTA
selb       same timing as ste; selects input pair b (even stages)
=========  ===================================================================

Because sela and selb are both high in each gap, the always-on tail never
floats, and each pair changes only after the next stage has opened its
summing node.

Port lists
----------

============  ================================================================
Cell          Ports (in order) and parameters
============  ================================================================
bias          ``vbn vcn vcnbuf vcp vbp vcmi vpump ck ckb vdda vssa``; the
              parent joins vcnbuf (vcn buffer output) to vcn
ota           ``inpa inna inpb innb outp outn vcmfb sela selb vbn vcn vcp
              boosta1 gca1 boosta2 gca2 boostb1 gcb1 boostb2 gcb2
              vdda vssa`` with ``k`` (1, 1/2, 1/4, 1/8 for OTA-A to -D);
              outp - outn = +A (inp - inn) through the selected pair; the
              parent joins each booster output to the cascode gate after it
cmfb          ``outp outn vcmfb vcm vbp p1 p1b p2 p2b vdda vssa`` with ``k``
boot          ``in g ck ckb vdda vssa``; g is in + VDDA while ck is high and
              0 while it is low
clkgen        ``clk p1 p1b p2 p2b p1e p2e sto ste sela selb vdda vssa``
comparator    ``inp inn refp refn ck q qb vdda vssa``; resets while ck is low,
              decides on its rising edge and q is high when
              (inp - inn) > (refp - refn); an SR latch holds q and qb until
              the next decision
ladder        ``vrefp vrefn t1 ... t15 vssa``; tap tN sits at
              VREFN + N x 25 mV
flash         ``inp inn ck t1 ... t15 d0 d1 d2 d3 f1 f2 f3 vdda vssa``;
              one-hot dither d0..d3 shifts every threshold by 0, 50, 100 or
              150 mV differential
mdac          see ``cells/mdac.sp``
============  ================================================================

Raw bits and the back end
-------------------------

Each stage has two comparators, at +Vref/4 (high) and -Vref/4 (low), so its
decision is D = hi + lo - 1. The flash gives a thermometer code f1..f3 at
-Vref/2, 0 and +Vref/2. Odd-stage and flash bits change just after the end of
φ1 and are read by the back end on the rising edge of CLK. Even-stage bits
change after the end of φ2 and are read on the falling edge.
