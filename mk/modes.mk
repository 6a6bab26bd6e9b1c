# Runs of the modes kept outside CI, recorded in doc/records.rst

SWING := --at vin_peak=0.3,0.4,0.5,0.6,0.7,0.8

.PHONY: hd3-swing

# HD3 against output swing, 0.6 to 1.6 Vpp differential, in each response at
# slow (ss, 1.14 V, -20 C), where the switch at M has the least drive
hd3-swing:
	JOBS=4 CONFIG=$(CONFIG) scripts/sim.sh \
	  "hd3 --corner slow --samples 0 --at bw=0 --at order=0 $(SWING)" \
	  "hd3 --corner slow --samples 0 --at bw=0 --at order=1 $(SWING)" \
	  "hd3 --corner slow --samples 0 --at bw=1 --at order=0 $(SWING)" \
	  "hd3 --corner slow --samples 0 --at bw=1 --at order=1 $(SWING)"
