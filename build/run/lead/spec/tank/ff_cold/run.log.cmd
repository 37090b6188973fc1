cd /work/main/build/run/lead/spec/tank/ff_cold && stdbuf -oL ngspice -b /work/main/build/run/lead/spec/tank/ff_cold/run.sp
