# Auto-zero after the jump to the mid code

## 1 Failure

The decision bench at tt, on the schematic, resolved the first case (-1 mV after a +0.5 V trial) in 19.9 ns but gave the wrong decision in the mirror case, the second conversion of the same run. During that second conversion's offset storage the latch input sat at -94 mV with nominal devices and the top plates shorted, so a +1 mV input could not overcome it.

## 2 Cause

At the rising edge of cycle 14 the controller set the mid code, while rst1 only closed at the falling edge. For that half cycle the top plates followed the jump from the last trial code (about 0.48 V differential here), which drove stage 1 and its clamps into saturation. rst1 then left stage 1 only 31 ns to recover before rst2 opened, and the part of its output still settling was stored on C12 as offset. The first conversion of a run started from a settled operating point and did not show it.

## 3 Fix

track_phase is now high from the rising edge of cycle 14, together with reset_phase, and still falls at the falling edge of cycle 3. The top plates are held at vcm when the DAC jumps, and stage 1 has a whole cycle to settle before rst2 opens. The decision bench plays the same timing for its second conversion.
