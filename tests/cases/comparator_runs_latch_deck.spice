latch bench: parameters and input read by the tracking ramp
.param first_start  = 10n     second_start = 1010n
.param third_start  = 1       fourth_start = 1
.param cycle            = 62.5n
.param controller_delay = 2.58n
.param vcm_in = 0.9  history_level = 0.95  trial_level = 0.9765625m
vinp_src inp_source 0 pwl(0 {vcm_in+history_level/2} 1030n {vcm_in+history_level/2}
+                         1040n {vcm_in+trial_level/2})
vinn_src inn_source 0 pwl(0 {vcm_in-history_level/2} 1030n {vcm_in-history_level/2}
+                         1040n {vcm_in-trial_level/2})
rinp inp_source vinp 50
rinn inn_source vinn 50
.control
tran 10n 1636n 0 1n
.endc
.end
