cd /work/main/build/run/lead/spec/tank/ss_hot && stdbuf -oL ngspice -b /work/main/build/run/lead/spec/tank/ss_hot/run.sp
