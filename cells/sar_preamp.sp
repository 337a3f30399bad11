* Comparator preamplifier
.subckt sar_preamp inp inn outp outn tail sample nbias trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ vdd vss

* input pair, 4 x 10/0.5 a side: gm/ID 20 at 30 uA, W L of 20 um^2 (sizing table)
xinp1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinp2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinp3 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinp4 outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xinn4 outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* diode loads, 10.5/1: gm/ID 6.4 for a gain of 3 with gds1 and gds3 (sizing table)
* Low-threshold devices keep the output common mode near 0.7 V at slow_cold,
* where a pfet_01v8 load would leave the pair about 0.02 V of drain voltage.
xloadp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 as=3.045 ad=3.045 ps=21.58 pd=21.58
xloadn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 as=3.045 ad=3.045 ps=21.58 pd=21.58

* band limit, 9.9 x 9.9 um (201 fF) on 88 fF of parasitics for 105 MHz (sizing table)
* The pair's thermal noise is integrated up to this pole, and 150 MHz left 216 uV at fast_hot.
xcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* tail pull-up while tracking
* With the tail at VDD both pair devices are off and their gate charge is linear in the
* input (0.05 fC left after a line fit, against 5.3 fC with the tail on). A conducting
* pair at the hold leaves an S-shaped error of up to 0.8 LSB once the DAC balances it.
xpull tail pull vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* release delay
* The pull-up lets go 5.4 to 6.7 ns after sample falls, so the sampling switches, which open
* 1.3 to 2.2 ns after it, are off before the tail current returns. The long middle stage
* sets the delay, and the tail is down by 8 ns, well ahead of the first decision at 31 ns.
xdly1n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdly1p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdly2n sample_d sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdly2p sample_d sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdly3n pull sample_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdly3p pull sample_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim reference, three 7/2 in series off the bias diode (22/2 at 20 uA), about 1.9 uA
* W = 7 is the narrowest width in the diode's model bin. A 2.2/2 device falls in the next bin,
* which the kit's corners move 5 % against the diode and which gains 10 % from -40 to 125 C.
xref1 ref_top nbias ref_1 vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58
xref2 ref_1 nbias ref_2 vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58
xref3 ref_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58

* turnaround, 1:1
* The feed's drain sits 0.4 V below the diode's at tt and level with it at slow_cold. L = 4 holds
* the extra current this gives to 1 % at tt, against 3 % at L = 2. Low-threshold devices leave
* the stack's drain at 0.7 V at slow_cold, near the bias diode's.
xturn ref_top ref_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
xfeed trim_bias ref_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18

* local diode, eight units like the trim units
* A unit then carries an eighth of the reference, about 0.24 uA or 0.4 mV a step at tt, whatever
* the process does to the narrow devices.
xdiode1a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode1b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode2a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode2b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode3a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode3b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode4a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode4b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode5a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode5b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode6a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode6b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode7a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode7b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode8a trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode8b trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim units, two 0.42/5 halves each
* Long channels keep a steered unit's noise current small against the pair's. Every unit is
* the same pair of devices.
xunit0_1a bit0 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit0_1b bit0 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit1_1a bit1 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit1_1b bit1 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit1_2a bit1 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit1_2b bit1 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_1a bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_1b bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_2a bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_2b bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_3a bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_3b bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_4a bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit2_4b bit2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_1a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_1b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_2a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_2b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_3a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_3b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_4a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_4b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_5a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_5b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_6a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_6b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_7a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_7b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_8a bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit3_8b bit3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_1a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_1b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_2a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_2b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_3a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_3b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_4a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_4b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_5a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_5b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_6a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_6b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_7a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_7b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_8a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_8b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_9a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_9b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_10a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_10b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_11a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_11b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_12a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_12b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_13a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_13b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_14a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_14b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_15a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_15b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_16a bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunit4_16b bit4 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* unit below the middle code
* Codes under 32 steer the complement of the low five bits plus this unit, so the trim is
* monotonic through zero.
xunitextraa lower trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xunitextrab lower trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* half unit, one half device
xunithalf half trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit steering
* A set bit sends its units to upper, a clear bit to lower.
xupper0 bit0 trim0 upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlower0 bit0 trim0_b lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupper1 bit1 trim1 upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlower1 bit1 trim1_b lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupper2 bit2 trim2 upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlower2 bit2 trim2_b lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupper3 bit3 trim3 upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlower3 bit3 trim3_b lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupper4 bit4 trim4 upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlower4 bit4 trim4_b lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* sign steering
* From code 32 up, upper sinks from outn, which leans the comparator towards q = 1, and
* lower goes to the dump. Below 32 lower sinks from outp and upper goes to the dump. The dump
* is VDD, so the loads carry no trim current at the middle code.
xupperout outn trim5 upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupperdump vdd trim5_b upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlowerout outp trim5_b lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlowerdump vdd trim5 lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhalfout outn trim_half half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhalfdump vdd trim_half_b half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* code inverters
xinv5n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv5p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinvhalfn trim_half_b trim_half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvhalfp trim_half_b trim_half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends sar_preamp
