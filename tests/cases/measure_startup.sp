* measure_startup: follower errors that ring through 1 mV and settle at known times
* Each error falls from 300 mV, overshoots to -5 mV, crosses 1 mV for the last time at its settle time and
* ends at its own last value.
.param settlea=14u settleb=20u lasta=0.2m lastb=-0.2m

.subckt conveyors ground params: settlea=1u settleb=1u lasta=0 lastb=0
vya ya ground 1.35
vyb yb ground 1.35
verrora xfba ya pwl(0 0.3 {settlea-4u} 0.3 {settlea-3u} -5m {settlea-1u} 3m {settlea} 1m {settlea+1u} 0.5m 100u {lasta})
verrorb xfbb yb pwl(0 0.3 {settleb-4u} 0.3 {settleb-3u} -5m {settleb-1u} 3m {settleb} 1m {settleb+1u} 0.5m 100u {lastb})
.ends

xdut 0 conveyors settlea={settlea} settleb={settleb} lasta={lasta} lastb={lastb}

.control
tran 0.1u 100u 0 0.1u
.include bench/measure/startup.inc
.endc
.end
