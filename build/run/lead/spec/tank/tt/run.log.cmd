cd /work/main/build/run/lead/spec/tank/tt && stdbuf -oL ngspice -b /work/main/build/run/lead/spec/tank/tt/run.sp
