# Parameter names in Icarus

## 1 Failure

The model bench at tt stopped in its first model record. vvp printed "%cmp/u operand width mismatch" for each line of the parameter file and the model converted with every weight at zero, so the sine record came out with an SNDR of 6.3 dB. The bench refused the run because vvp's log held errors, and printed no figure.

## 2 Cause

The model read each parameter's name into a string and compared it in a case statement over string constants. Icarus 13 compiles such a case but vvp cannot execute it. An if chain over the same names works.

## 3 Fix

The model compares the names in an if chain, with a comment at the chain giving the reason. The project's test of the model (`tests/test_model.py`) reads a parameter file and checks that an offset moves the codes by its sign, so a parameter that is silently dropped fails there.
