* supply current of vdd and vddd in each state, the reference's own apart
let isupply = -vdd#branch - vddd#branch
let ireference = vsenseref#branch
meas tran trim_supply avg isupply from=40u to=60u
meas tran volt_supply avg isupply from=160u to=170u
meas tran off_supply avg isupply from=380u to=390u
meas tran off_reference avg ireference from=380u to=390u
meas tran noddd_supply avg isupply from=490u to=500u
let idd_trim_ua = 1e6*trim_supply
let idd_volt_ua = 1e6*volt_supply
let shutdown_na = 1e9*off_supply
let shutdown_noddd_na = 1e9*noddd_supply
let iref_off_na = 1e9*off_reference
print idd_trim_ua idd_volt_ua shutdown_na shutdown_noddd_na iref_off_na
