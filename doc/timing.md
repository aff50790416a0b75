# Timing of CI

CI must end within 60 minutes on a machine with 2 cores. The whole of .ci/run is timed on a clean clone, restricted to two cores, with an empty folder as HOME.

    git clone /work/main /tmp/ciclone && cd /tmp/ciclone
    env HOME=/tmp/emptyhome taskset -c 0,1 /usr/bin/time -v .ci/run

| commit | benches | wall clock | peak memory | verdicts |
|---|---|---|---|---|
| beecd6c | delay, energy | 35 s | 405 MB | SIGNOFF OPEN on sky130 and on sg13g2 |

The run makes the Python environment, runs the unit tests, renders the schematics, draws the four SKY130 layouts and runs `signoff run` on both kits, faults included. The lock check is not applicable in a clone that has no ../shared/lock beside it, and signoff says so in its first line.
