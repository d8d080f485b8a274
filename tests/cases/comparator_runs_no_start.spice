offset bench: the measured conversion's start left out
.param cycle            = 62.5n
.param controller_delay = 2.58n
.param vcm_in = 0.9  trial_level = 0.298828125
.control
tran 10n 1512n 0 1n
.endc
.end
