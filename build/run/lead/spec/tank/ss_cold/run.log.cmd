cd /work/main/build/run/lead/spec/tank/ss_cold && stdbuf -oL ngspice -b /work/main/build/run/lead/spec/tank/ss_cold/run.sp
