offset bench: the measured conversion's start set twice
.param first_start  = 72.5n   second_start = 1
.param first_start  = 135n
.param cycle            = 62.5n
.param vcm_in = 0.9  trial_level = 0.298828125
.end
