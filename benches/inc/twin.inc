* Twin filter for the trim search of a macro bench
* It shares the source, the reference diode and the trim pins, and has its own
* supply, and stays powered through the transient.
vtwin vddtwin 0 {vdd}
xtwin vddtwin 0 tinp tinn toutp toutn tiref vddtwin 0 t0 t1 t2 bw order cf_filter
rtwinp srcp tinp 1k
rtwinn srcn tinn 1k
xtwinref tiref refgate vddref vddref sg13_lv_pmos w=8u l=2u ng=2
xtwinloadp toutp 0 cap_cmim w=36.5u l=36.5u m=1
xtwinloadn toutn 0 cap_cmim w=36.5u l=36.5u m=1
