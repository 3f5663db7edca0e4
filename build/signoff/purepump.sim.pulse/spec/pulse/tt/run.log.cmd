cd /work/main/build/signoff/purepump.sim.pulse/spec/pulse/tt && stdbuf -oL ngspice -b /work/main/build/signoff/purepump.sim.pulse/spec/pulse/tt/run.sp
