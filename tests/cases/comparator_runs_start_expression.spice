offset bench: the measured conversion's start given as an expression
.param first_start  = {10n + cycle}   second_start = 1
.param cycle            = 62.5n
.param vcm_in = 0.9  trial_level = 0.298828125
.end
