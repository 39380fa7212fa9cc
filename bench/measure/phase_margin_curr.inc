* the same margin under the name of the current-mode rows, after phase_margin.inc
unlet pm_curr_deg
let pm_curr_deg = pm_deg
print pm_curr_deg
