* test signals for the mode-change windows

* current of the given charge from n to ground in 1 us about the window's middle, and
* ten times the charge in 0.2 us about 0.5 us outside each end
.subckt charge n params: from=0 to=0 charge=0
.param middle={(from+to)/2} level={charge/0.99u} guard={10*charge/0.19u}
ipulse n 0 pwl(0 0 {middle-0.5u} 0 {middle-0.49u} {level} {middle+0.49u} {level} {middle+0.5u} 0)
ibefore n 0 pwl(0 0 {from-0.6u} 0 {from-0.59u} {guard} {from-0.41u} {guard} {from-0.4u} 0)
iafter n 0 pwl(0 0 {to+0.4u} 0 {to+0.41u} {guard} {to+0.59u} {guard} {to+0.6u} 0)
.ends

* pin voltage against ref that peaks at height in the window's middle, with three
* times the height 0.5 us outside each end
.subckt excursion ref pin params: from=0 to=0 height=0
.param middle={(from+to)/2}
vbump pin ref pwl(0 0 {from-0.7u} 0 {from-0.5u} {3*height} {from-0.3u} 0
+ {middle-1u} 0 {middle} {height} {middle+1u} 0 {to+0.3u} 0 {to+0.5u} {3*height} {to+0.7u} 0)
.ends
