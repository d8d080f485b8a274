# Noise bench operating point

## 1 Failure

The first noise bench held the reset gates with a bench copy of the 1 um reset nfet carrying 20 pA (about 1.3 GOhm). At ss_cold, and after a change of stage 2 at tt, the amplifying-state gain from .noise was 2.7 times the gain from .ac in the same deck, and the noise figure moved between 45 and 69 uV with the solver options.

## 2 Cause

The operating point of .noise is iterated under itl2, whose default is low. It failed, the gmin and source stepping failed, and ngspice fell back to a transient operating point without a message in the figures. On nodes held by a gigaohm, the solver tolerance of 1 pA is a millivolt, and the transient point left the stage inputs elsewhere.

## 3 Fix

The hold copy is 10 um wide and carries 2 nA, which keeps 130 MOhm per um of reset gate width and high-pass corners of 2 to 5 kHz. The deck sets itl1 and itl2 to 500, and it reads the amplifying-state gain from the same .noise sweep as the noise. At ss_cold the amplifying-state sweep still falls back to a transient operating point; its figure moved by up to 8 % over four sets of solver options.
