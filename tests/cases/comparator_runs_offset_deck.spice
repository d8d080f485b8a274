offset bench: parameters read by the full search
.param MC_MM_SWITCH=0
.option seed=1
.param first_start  = 72.5n   second_start = 1
.param third_start  = 1       fourth_start = 1
.param cycle            = 62.5n
.param edge             = 0.2n
.param controller_delay = 2.58n
.param quarter = {cycle / 4}
.param vcm_in = 0.9  trial_level = 0.298828125
vinp_src inp_source 0 {vcm_in + trial_level / 2}
vinn_src inn_source 0 {vcm_in - trial_level / 2}
.control
tran 10n 1512n 0 1n
.endc
.end
