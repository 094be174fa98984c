* loop_ideal.cir    double-injection loop of an ideal-element amplifier

* ----------------------------------------------------------------------------
* Amplifier, feedback network and load
* ----------------------------------------------------------------------------

.subckt amploop ao no
e1    g1  0   0   fb  1000
r1    g1  p1  1k
c1    p1  0   159.155n
e2    g2  0   p1  0   1
r2    g2  p2  1k
c2    p2  0   159.155p
e3    g3  0   p2  0   1
rout  g3  ao  100
rf1   no  fb  10k
rf2   fb  0   10k
cfb   fb  0   6.3662p
rl    no  0   10k
cl    no  0   200p
.ends

* ----------------------------------------------------------------------------
* Copy A takes the voltage injection, copy B the current injection
* ----------------------------------------------------------------------------

xa     aoa  noa  amploop
vinja  noa  aoa  dc 0 ac 1

xb     aob  nob  amploop
vinjb  nob  aob  dc 0 ac 0
iinjb  0    nob  dc 0 ac 1

.control
set num_threads=1
ac dec 50 1 1g
let tv = -v(aoa)/v(noa)
let ti = i(vinjb)/(1 - i(vinjb))
let fb = v(xa.fb)/v(noa)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt tv ti fb
quit
.endc

.end
