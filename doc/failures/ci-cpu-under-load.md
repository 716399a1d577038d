# CI over its hour

## What failed

CI on a fresh clone took 3,657 s of wall time on 8 cores (commit a2a2903), over the hour it is
held to, with every bench passing or pending. The lane's read decks, the last runs to end, took
36 minutes of wall time each for about 850 CPU seconds.

## Cause

Signoff starts every bench at once, and each bench ran four or five ngspice decks side by side:
some thirty runs on eight cores. Each run's CPU time grew with the crowding, since the runs
evict each other from the caches: the deserialiser turn printed 2,958 CPU seconds in CI and
1,398 s alone, and the dac bench at tt 1,737 s in CI and 1,040 s with seven other runs beside
it. The solver was Sparse 1.3, ngspice's default here; on the read deck 82% of the time is
device evaluation (6,439 equations, 3.5 Newton iterations a time point).

## Fix

Every ngspice run now takes one of the machine's cores first (`spice.core`, a lock file each
under build/cores, shared by every bench), so no more runs go at once than there are cores. The
benches hand all their decks to the pool at once, and a waiting run looks for a free core the
more often the earlier it should start: the lane's chain (characterisation, then its read decks
of 600 CPU seconds each, the longest runs), then the dac bench's still and moving tables, then
the runs that stand alone. Each run files its CPU time beside its log (`NAME.cpu_s`), which
shows where a bench's time goes.

With the lane's chain first and every other run after it, CI took 2,665 s (commit 5387532), and
the dac bench, starting its still table last, ended the spec rows 9 minutes after the lane.
With the dac bench's runs as eager as the lane's, CI took 3,154 s (commit 06a0ae4): the
characterisation shared the cores with the dac's still decks, and the lane's read decks started
18 to 21 minutes in, against 11 to 15. The dac bench now comes second.

KLU ran the read deck 12% faster than Sparse with the same waveforms (within 0.1 uV over
1.5 ns). Set for every run in the configuration's [spice] options, it broke the planted
preamp_load_tenfold: with the preamp loaded tenfold the frontend deck's operating point failed
under KLU, so the bench crashed where it must print the collapsed preamp's figures, and the
fault went uncaught (CI on commit 5387532). KLU is now set in the long transient decks only
(the lane's, the deserialiser turn's, dac, pi, sampler, clocks, serialiser, deserialiser); the
frontend and driver decks keep Sparse.

The CI run's wall time and each bench's CPU seconds are in the README.

With the zq and mismatch benches added, CI on commit b4b4a34 took 4,210 s (3,926 s for the rows)
and failed. The mismatch bench took 2,707, 3,318 and 3,055 CPU seconds at tt, ss and ff, twice
its plan, and its three runs held three of the eight places that `signoff run` gives to benches
at once while their decks waited for cores, so the dac, model and deserialiser-turn benches
started 20 to 40 minutes in. Two zq runs (tt at 0 C, ff at 100 C) had their decks wait behind
the lane's for the whole of their 30 minutes and were stopped with no figure. The zq bench now
has an hour a run and its decks take a core ahead of the runs that stand alone (commit 03e461b,
not yet run through CI). The mismatch bench's cost, and the places its waiting runs hold, are
the next thing to take out of CI's time.

## The flow beside the pool

CI on a fresh clone of commit 3a3572a took 5,062 s and about 37,000 CPU seconds, and the lane's
decks printed 1,781, 1,616 and 1,679 CPU seconds at tt, ss and ff against their 1,600, after
1,395, 1,143 and 1,198 with the same decks in CI on ecd004f. Since f967b32 the flow bench gives
OpenROAD the machine's cores (`KAYEM_FLOW_THREADS`, else all of them) without taking any from
the pool under build/cores, so while it routed, beside the ngspice runs that the pool holds to
eight, the machine ran at one-minute loads of 14.3 to 15.7 (read with `uptime` during the run). Every
ngspice run there printed more CPU time than on ecd004f, whose flow had one thread: the
mismatch bench 23 to 30% more, the characterisation at ff 812 and 834 against 800. The flow
itself took 2,011 s in CI against 1,205 s alone.

Fix: the flow now holds as many of the pool's cores as it runs threads, so that the ngspice
runs wait for it rather than share with it. Holding all eight for the whole flow would idle six
of them for its first five minutes: on eight threads of an idle machine (`signoff sim` on
03d7a16, 1,132 s and 5,632 CPU s) synthesis, placement and the clock tree kept 1.0 to 2.5 cores
busy, global routing 4.6 and detailed routing 7.1. So `flow/run.sh` takes a part, and the bench
runs synthesis through the clock tree on two threads and two cores, then routing on six threads
and six cores, which it gathers one by one as ngspice runs end, looking for them more often than
any run does; the two cores it leaves keep the longest ngspice runs going while it gathers the
rest. Alone, the two parts took 1,269 s and 5,317 CPU s with the same figures (commit d7790bc). `.ci/run` also
points the planted faults' copies at one pool (`KAYEM_CORES_DIR`), as they run side by side and
each had a pool of its own, so the model-carried fault's ngspice runs and the flow's fault shared
the machine with no count between them.

CI on a fresh clone of d7790bc, with the flow in the pool, took 3,659 s against 5,062 s (the
rows 2,430 s, the faults 1,182 s), at one-minute loads of 0.4 to 12.6 read every 30 s, the
highest while the logic bench's Icarus runs, which take no core from the pool, ran beside eight
held cores. The flow started 14 minutes in, waited 58 s for its six routing cores, and took
1,370 s and 5,047 CPU s against 2,011 s and 7,393; every ngspice bench printed less CPU time
than on 3a3572a (the lane 1,642, 1,404 and 1,480 against 2,659, 2,447 and 2,610). The faults'
1,182 s were the flow's fault, whose routing ran on six threads from 5 minutes in while the
model-carried fault's runs ended in the next 5 minutes, so two cores stood idle for most of its
13 minutes of routing (loads of 5.5 to 6): the routing now also takes the two cores it leaves
when they are free once it has the six (commit 56b2835).

CI on a fresh clone of 56b2835 took 3,938 s (the rows 2,575 s, the faults 1,314 s). The flow
started 19 minutes in, 5 minutes later than on d7790bc, and ended at 1,415 s with the
deserialiser turn and the mismatch bench, within a minute of the rows' end. Beside the planted
faults its routing again found no free core when it had its six, since the model-carried
fault's runs were still going: its run at ff ended 14 minutes into the faults, and the loads
were 7.1 to 9.8 until then, so the flow's fault took 1,311 s. The change had no effect there.
The two runs differ by 279 s with the same benches, 145 s in the rows and 132 s in the faults;
CI stays over its hour in both (ci_time). What remains is the flow's own time, twice: about 1,200 to
1,400 s of wall time a run on six threads, most of it detailed routing (4,442 CPU s alone).

CI on a fresh clone of 79962f9 took 4,344 s (the rows 2,866 s, the faults 1,422 s). Read every
30 s with `pgrep` and `/proc/loadavg`: for its first 15 minutes eight bench processes ran (the
lane at two corners, the mismatch bench at three, the dac, model and pi benches), as signoff
runs as many benches at once as the machine has cores, and the flow bench started only when one
ended. Its first part then ran beside the logic bench's Icarus runs, which take no core from the
pool, at loads of 10 to 13, its routing waited 127 s for six cores, and it took 1,619 s and
5,779 CPU s, ending with the rows. Most benches printed more CPU time than on 56b2835 (the
mismatch bench 1,137 to 1,322 s). Detailed routing's own time is in the failure note Flow time
in detailed routing.
