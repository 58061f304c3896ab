* SUMAC-STROBE channel top level

.subckt sumac_strobe VIN CKP CKN VTH VPRE IBIAS_CK IBIAS_TRIG IBIAS_RD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RUN CLR
+ RADDR0 RADDR1 RADDR2 RADDR3 RADDR4 RDEN PRE CLK125 TRIG VOUT VDD VDDD VSS

xclock CKP CKN IBIAS_CK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKA CKB VDD VSS clock_receiver

xstrobe CKA CKB RUN CLK125
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7
+ STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15
+ STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23
+ STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7
+ STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15
+ STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23
+ STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ VDDD VSS strobe_generator

xarray VIN BUS
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7
+ STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15
+ STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23
+ STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7
+ STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15
+ STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23
+ STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23
+ RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ VDDD VSS sample_array

xread BUS VPRE PRE RDEN RADDR0 RADDR1 RADDR2 RADDR3 RADDR4
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23
+ RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ IBIAS_RD VOUT VDD VSS readout

xtrigger VIN VTH CKA CKB CLR IBIAS_TRIG TRIG_LATCH VDD VSS trigger

* The latch sets TRIG_LATCH at any time in the CLK125 period. It is registered
* here on CLK125, in place of a kit flip-flop in the controller, because this
* register resolves far faster when slow and cold.
xsync TRIG_LATCH CLK125 TRIG VDDD VSS trig_sync

.ends sumac_strobe
