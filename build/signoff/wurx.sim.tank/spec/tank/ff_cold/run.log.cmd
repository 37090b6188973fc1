cd /work/main/build/signoff/wurx.sim.tank/spec/tank/ff_cold && stdbuf -oL ngspice -b /work/main/build/signoff/wurx.sim.tank/spec/tank/ff_cold/run.sp
