cd /work/main/build/signoff/purepump.sim.divider/spec/divider/tt && stdbuf -oL ngspice -b /work/main/build/signoff/purepump.sim.divider/spec/divider/tt/run.sp
