* ===========================================================================
* two_pole_loop.sp
* Ideal two-pole loop cut for a double-injection probe
* ===========================================================================
.param feedback_sign = 1

* inverting stage, 1 mS into 1 Meg || 159.155 pF
g1    n1   0    ret  0    {feedback_sign * 1m}
r1    n1   0    1meg
c1    n1   0    159.155p

* non-inverting stage, 0.1 mS into 10 k, resistive output
g2    0    fwd  n1   0    0.1m
r2    fwd  0    10k

* capacitive loop input
cin   ret  0    10p

* cut
vinj  ret  fwd  dc 0 ac 1
iinj  0    fwd  dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 1g
wrdata voltage_run.txt v(fwd) v(ret) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1 1g
wrdata current_run.txt v(fwd) v(ret) i(vinj)
.endc
.end
