# armoredring

armoredring is a tile clock generator IP for SKY130: an integer-N charge-pump PLL that makes 500 to 1000 MHz from a 50 MHz reference with N from 10 to 20, at 1.8 V plus or minus 5 % over -40 to 125 C. Its oscillator is a three-stage differential ring whose load is set by fixed MIM capacitors and a 4-bit switched MIM bank rather than by junctions, following Herzel and Razavi (Oscillator Jitter Due to Supply and Substrate Noise, section V), so that switching neighbours barely move its frequency.

```
 ref 50 MHz -> pfd -up/dn-> cp -> lpf -vctrl-> v2i -vtm,vtx-> ring -op,on-> outbuf -clk-> clkgate -> clk_out
                ^ loop_en    ^ iref, t[4:0]  ^ preset, vref    ^ b[3:0]               |         ^ gate_en
                |                                                                     v
                +------------ fb <--------- divider (n[4:0], rst) <-------------------+
 bias: constant-gm currents for v2i and outbuf, V/R pump reference iref, buffered preset vref
 pll_ctrl (SystemVerilog, clocked by ref): band, trim, n, preset, psel, enables, gate_en, locked, cal_fail
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, sized by the scripts under sizing/ from gm/ID and delay tables swept in ngspice. The controller pll_ctrl (rtl/) calibrates the bands at power-up, retunes on every write of N, counts the chosen band again at both window ends and sets the pump trim from N and that fresh gain, and judges lock from a running count and a window comparator on vctrl. A phase-domain model (armoredring/model.py) takes its parameters from block simulations at each corner and gives the loop's bandwidth, phase margin, phase noise by source and a random-jitter estimate, and closes the controller's RTL around itself for the relock time. The whole loop locks at 1000 MHz on transistors at typical from the design's own preset path. At every corner the specification's two runs stand in for it: a settling run with the oscillator and divider behavioural and the rest on transistors, and ten reference cycles of the whole transistor loop started in lock. The ring with its bank is drawn by a short gdstk script (layout/ring.py), signed off alone for DRC, LVS and extraction (signoff/ring.toml), and every bench simulates its extraction. The tile's clock leaves through a glitch-free gate that the controller keeps closed while it retunes and opens 64 reference cycles after lock, and the controller goes through the kit's stock OpenROAD flow by one short script (flow/run.py). The rows still missed and the parts not built yet stand in signoff/pending with their reasons.

## Pins

The tile sees the pins below. The analog macro's own pins and the controller's connections to it are listed in the datasheet's Pins section (doc/datasheet.md), and the registers after them.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V plus or minus 5 % |
| ref | in | 50 MHz CMOS reference, to the detector and to pll_ctrl's ref_clk |
| rst_n | in | pll_ctrl reset, active low |
| addr, wdata, we, rdata | bus | register bus, synchronous to ref |
| clk_out | out | gated clock to the tile, N times ref |
| locked, cal_fail, busy | out | lock declared, last request not met, calibration or retune under way |

With no register write the IP calibrates after reset and locks at N = 20 (1000 MHz) by itself.

## Running

The project needs the tools listed under Tools, `signoff` among them. On a fresh clone the main job, the whole transistor loop locked at 1000 MHz at tt_025C_1v80 with its figures printed, is

```
make deps loop
```

which installs the Python packages, draws the ring's layout and runs the loop bench (37 to 63 minutes). The tests take about 20 seconds:

```
make deps test
```

`make signoff` signs off every configuration in signoff/ (58 to 82 minutes on 8 cores). The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list. In the clean-clone CI run of commit 3e3df4f the models configuration (signoff/armoredring.toml) ended in SIGNOFF OPEN and the drawn ring's own configuration in SIGNOFF PASS. `signoff run --release` holds a configuration to the release bars, where nothing may stay open. Every target and its run time is listed under Commands.

## Results

Every row with a figure is met except random jitter and its stretch row, which the model estimates at 19.8 to 21.3 ps rms at 1000 MHz over the corners against the specification's 15 ps (model estimate, with the codes that the controller settles on, clean-clone CI run of commit 3e3df4f), the two rows of a die that stays locked while it crosses the temperature range (bandwidth_low_locked_drift at ss_125C_1v71 and bandwidth_high_locked_drift at tt_025C_1v80 and ff_n40C_1v89, because the pump trim is held while locked), and the project's own ring rows ring_reach_top and ring_kvco_linearity_ss_cold. The IP's whole power, the loop on transistors and the controller's locked state from its own netlist, is 13.14 mW at tt_025C_1v80 against 14 mW (loop bench, clean-clone CI run of commit 3e3df4f). A row whose part is not built yet shows as not measured. Each of these stands with its reason in signoff/pending.

<!-- results: generated by doc/results.py, do not edit by hand -->
Figures from the clean-clone CI run of commit 3e3df4f (every bench that CI runs); the aggressor bench runs outside CI and was not run on this commit, so its row reads not measured here, and its figures from the tree of commit dcbfe1d are in the datasheet's Aggressor bench section. The source column says whether a figure comes from the model, the schematic or an extracted layout, and the run column which bench and run made it.

| row | limit | worst | unit | where | source | run | status |
|---|---|---|---|---|---|---|---|
| lock_typical_phase | at most 20 | 2.886 | ps | tt_025C_1v80 | schematic, ring extracted | loop bench | met |
| lock_typical_frequency | at most 100 | 3.3 | ppm | tt_025C_1v80 | schematic, ring extracted | loop bench | met |
| range_low | at most 500 | 402.4 | MHz | ff_n40C_1v89 | schematic, ring extracted | ring bench | met |
| range_high | at least 1000 | 1089 | MHz | ss_125C_1v71 | schematic, ring extracted | ring bench | met |
| band_overlap | at least 15 | 50.3 | % | ss_125C_1v71 | schematic, ring extracted | ring bench | met |
| supply_sensitivity | at most 0.25 | 0.0938 | %/% | ff_n40C_1v89 | schematic, ring extracted | ring bench | met |
| supply_sensitivity_mismatch | at most 0.25 | 0.07926 | %/% | tt_025C_1v80 sample 3 | schematic, ring extracted | ring bench | met |
| supply_sensitivity_stretch | at most 0.12 | 0.0938 | %/% | ff_n40C_1v89 | schematic, ring extracted | ring bench | met, stretch |
| ripple_tie | at most 20 | 8.439 | ps | ss_125C_1v71 | schematic, ring extracted | ripple bench | met |
| fm_model_agreement | at most 20 | 17.39 | % | tt_025C_1v80 | schematic, ring extracted | ripple bench | met |
| bandwidth_low | at least 1.4 | 1.621 | MHz | ss_125C_1v71 | model | model bench, model with the logic's codes | met |
| bandwidth_high | at most 2.6 | 2.356 | MHz | ff_n40C_1v89 | model | model bench, model with the logic's codes | met |
| phase_margin | at least 55 | 57.47 | deg | ff_n40C_1v89 | model | model bench, model with the logic's codes | met |
| bandwidth_low_drift | at least 1.4 | 1.598 | MHz | ss_125C_1v71 | model | model bench, model after a retune on the other temperature's table | met |
| bandwidth_high_drift | at most 2.6 | 2.332 | MHz | ff_n40C_1v89 | model | model bench, model after a retune on the other temperature's table | met |
| phase_margin_drift | at least 55 | 57.54 | deg | ff_n40C_1v89 | model | model bench, model after a retune on the other temperature's table | met |
| bandwidth_low_locked_drift | at least 1.4 | 1.162 | MHz | ss_125C_1v71 | model | model bench, model locked since a retune at the other end of the range | missed, pending |
| bandwidth_high_locked_drift | at most 2.6 | 3.574 | MHz | ff_n40C_1v89 | model | model bench, model locked since a retune at the other end of the range | missed, pending |
| phase_margin_locked_drift | at least 55 | 57.63 | deg | ff_n40C_1v89 | model | model bench, model locked since a retune at the other end of the range | met |
| random_jitter | at most 15 | 21.33 | ps | tt_025C_1v80 | model estimate | model bench, model with the logic's codes | missed, pending |
| random_jitter_stretch | at most 12 | 21.33 | ps | tt_025C_1v80 | model estimate | model bench, model with the logic's codes | missed, stretch |
| relock | at most 15 | 14.48 | us | tt_025C_1v80 | model | model bench, logic around the model | met |
| gate_open_frequency | at most 100 | 0.1159 | ppm | ss_125C_1v71 | model | model bench, logic around the model | met |
| reference_spur | at most -35 | -77.86 | dBc | tt_025C_1v80 | schematic, ring extracted | spur bench | met |
| reference_spur_mismatch | at most -35 | -50.3 | dBc | tt_025C_1v80 sample 2 | schematic, ring extracted | spur bench | met |
| lock_corners_phase | at most 20 | 5.39 | ps | ff_n40C_1v89 | schematic, ring extracted and behavioural | model bench, settling run | met |
| lock_corners_frequency | at most 100 | 4.646 | ppm | ss_125C_1v71 | schematic, ring extracted and behavioural | model bench, settling run | met |
| lock_cycles_count | at most 0 | 0 | counts | tt_025C_1v80 | schematic, ring extracted | model bench, ten transistor cycles | met |
| lock_cycles_correction | at least 0.5 and at most 2 | 1.254 |  | ff_n40C_1v89 | schematic, ring extracted against model | model bench, ten transistor cycles | met |
| step_model_agreement | at most 20 | 10.77 | % | ss_125C_1v71 | model against settling run | model bench | met |
| step_model_agreement_transistors | at most 20 | 5.817 | % | tt_025C_1v80 | model against schematic, ring extracted | loop bench, whole transistor loop | met |
| power | at most 14 | 12.75 | mW | tt_025C_1v80 | schematic, ring extracted | loop bench | met |
| power_total | at most 14 | 13.14 | mW | tt_025C_1v80 | schematic, ring extracted, controller synthesised | loop bench, with the controller's locked-state power | met |
| logic_bench | at most 0 | 0 |  | tt_025C_1v80 | RTL in Icarus against the model | logic bench | met |
| logic_reset | at most 0 | 0 |  | tt_025C_1v80 | RTL in Icarus | logic bench, reset test | met |
| flow_violations | at most 0 | 0 |  | tt_025C_1v80 | RTL, routed by the stock flow | flow bench | met |
| flow_setup_slow | at least 0 | 0.5422 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ss_100C_1v60 view | met |
| flow_hold_slow | at least 0 | 0.3144 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ss_100C_1v60 view | met |
| flow_setup_fast | at least 0 | 3.704 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ff_n40C_1v95 view | met |
| flow_hold_fast | at least 0 | 0.1144 | ns | tt_025C_1v80 | RTL, routed by the stock flow | flow bench, ff_n40C_1v95 view | met |
| aggressor_tie | at most 20 | not measured | ps | | | | stretch |
| ring_band_tuning | at least 28 | 29.78 | % | ss_125C_1v71 | schematic, ring extracted | ring bench | met |
| ring_band_step | at most 22 | 14.99 | % | ss_125C_1v71 | schematic, ring extracted | ring bench | met |
| ring_kvco_linearity | at most 1.25 | 1.213 | x | ff_n40C_1v89 | schematic, ring extracted | ring bench | met |
| ring_reach_top | at least 1250 | 1089 | MHz | ss_125C_1v71 | schematic, ring extracted | ring bench | missed, pending |
| ring_kvco_linearity_ss_cold | at most 1.25 | 1.401 | x | ss_125C_1v71 temp=-40 | schematic, ring extracted | ring bench | missed, pending |
| ring_kvco_linearity_ff_hot | at most 1.25 | 1.225 | x | ff_n40C_1v89 temp=125 vdd=1.71 | schematic, ring extracted | ring bench | met |
| range_low_ss_cold | at most 500 | 231.9 | MHz | ss_125C_1v71 temp=-40 | schematic, ring extracted | ring bench | met |
| range_high_ss_cold | at least 1000 | 1283 | MHz | ss_125C_1v71 temp=-40 | schematic, ring extracted | ring bench | met |
| band_overlap_ss_cold | at least 15 | 66.46 | % | ss_125C_1v71 temp=-40 | schematic, ring extracted | ring bench | met |
| range_low_ff_hot | at most 500 | 403.7 | MHz | ff_n40C_1v89 temp=125 vdd=1.71 | schematic, ring extracted | ring bench | met |
| range_high_ff_hot | at least 1000 | 1742 | MHz | ff_n40C_1v89 temp=125 vdd=1.71 | schematic, ring extracted | ring bench | met |
| band_overlap_ff_hot | at least 15 | 51 | % | ff_n40C_1v89 temp=125 vdd=1.71 | schematic, ring extracted | ring bench | met |
| bias_ibias_v2i | at least 16 and at most 24 | 21.35 | uA | ss_125C_1v71 | schematic | bias bench | met |
| bias_ibias_buf | at least 16 and at most 24 | 21.35 | uA | ss_125C_1v71 | schematic | bias bench | met |
| bias_ibias_v2i_vlow | at least 16 and at most 24 | 21.14 | uA | ss_125C_1v71 | schematic | bias bench | met |
| bias_ibias_v2i_vhigh | at least 16 and at most 24 | 21.53 | uA | ss_125C_1v71 | schematic | bias bench | met |
| bias_pin_ibias_v2i | at least 0 and at most 3 | 0.515 | % | ss_125C_1v71 | schematic | bias bench | met |
| bias_pin_iref | at least 0 and at most 3 | 0.5131 | % | ss_125C_1v71 | schematic | bias bench | met |
| bias_iref | at least 7.5 and at most 12.5 | 12.22 | uA | ff_n40C_1v89 | schematic | bias bench | met |
| bias_iref_r | at least 0.07 and at most 0.0856 | 0.07511 |  | ss_125C_1v71 | schematic | bias bench | met |
| bias_vref_mid | at least 0.895 and at most 0.955 | 0.9323 | V | ss_125C_1v71 | schematic | bias bench | met |
| bias_vref_low | at least 0.57 and at most 0.63 | 0.6065 | V | ss_125C_1v71 | schematic | bias bench | met |
| bias_vref_high | at least 1.22 and at most 1.28 | 1.258 | V | ss_125C_1v71 | schematic | bias bench | met |
| bias_vref_mid_11 | at least 0.895 and at most 0.955 | 0.9323 | V | ss_125C_1v71 | schematic | bias bench | met |
| bias_vref_supply | at least -15 and at most 15 | 7.81 | mV | ff_n40C_1v89 | schematic | bias bench | met |
| bias_settle_up | at least 0 and at most 1.2 | 0.8871 | us | ss_125C_1v71 | schematic | bias bench | met |
| bias_settle_down | at least 0 and at most 1.2 | 0.9228 | us | ss_125C_1v71 | schematic | bias bench | met |
| bias_stray_plus | at least -5 and at most 5 | 0.4421 | mV | ss_125C_1v71 | schematic | bias bench | met |
| bias_stray_minus | at least -5 and at most 5 | -0.1712 | mV | ff_n40C_1v89 | schematic | bias bench | met |
| bias_off_ibias_v2i | at least 0 and at most 10 | 0.2149 | nA | ss_125C_1v71 | schematic | bias bench | met |
| bias_off_iref | at least 0 and at most 10 | 0.1231 | nA | ss_125C_1v71 | schematic | bias bench | met |
| bias_power | at least 0 and at most 400 | 390.4 | uW | ff_n40C_1v89 | schematic | bias bench | met |
| bias_start_slow | at least 0.95 and at most 1.05 | 1 |  | tt_025C_1v80 | schematic | bias bench | met |
| bias_start_fast | at least 0.95 and at most 1.05 | 1 |  | tt_025C_1v80 | schematic | bias bench | met |
| bias_start_en | at least 0.95 and at most 1.05 | 1 |  | tt_025C_1v80 | schematic | bias bench | met |
| outbuf_duty | at least 45 and at most 55 | 49 | % | ff_n40C_1v89 | schematic | outbuf bench | met |
| outbuf_delay_sensitivity | at most 0.2 | 0.08538 | ps/mV | ss_125C_1v71 | schematic | outbuf bench | met |
| outbuf_delay_sensitivity_cold | at most 0.2 | 0.08447 | ps/mV | ss_125C_1v71 temp=-40 | schematic | outbuf bench | met |
| outbuf_duty_cold | at least 45 and at most 55 | 50.7 | % | ss_125C_1v71 temp=-40 | schematic | outbuf bench | met |
| outbuf_power | at most 3 | 2.668 | mW | tt_025C_1v80 | schematic | outbuf bench | met |
| outbuf_off_supply | at most 1000 | 20.52 | nA | ss_125C_1v71 | schematic | outbuf_idle bench | met |
| outbuf_off_supply_hot_crossing | at most 1000 | 414.2 | nA | ff_n40C_1v89 temp=125 vdd=1.71 | schematic | outbuf_idle bench | met |
| divider_count | at most 0 | 0 | counts | tt_025C_1v80 | schematic | divider bench | met |
| divider_count_cal | at most 0 | 0 | counts | tt_025C_1v80 | schematic | divider bench | met |
| divider_fb_width | at least 1 | 1.05 | periods | ff_n40C_1v89 | schematic | divider bench | met |
| divider_fb_width_cal | at least 1 | 1.076 | periods | ff_n40C_1v89 | schematic | divider bench | met |
| divider_power | at most 1.4 | 0.6703 | mW | tt_025C_1v80 | schematic | divider bench | met |
| pfd_reset_pulse | at least 300 | 487 | ps | ss_125C_1v71 | schematic | pfd bench | met |
| pfd_reset_pulse_short | at most 700 | 487 | ps | ss_125C_1v71 | schematic | pfd bench | met |
| pfd_gain_near_zero | at least 0.9 and at most 1.1 | 1.077 | ps/ps | ff_n40C_1v89 | schematic | pfd bench | met |
| pfd_monotonic | at least 1 | 1 |  | tt_025C_1v80 | schematic | pfd bench | met |
| pfd_output_skew | at most 20 | 6.89 | ps | ff_n40C_1v89 | schematic | pfd bench | met |
| pfd_disabled | at most 10 | 0.01171 | mV | ss_125C_1v71 | schematic | pfd bench | met |
| pfd_output_skew_cold | at most 20 | 10.63 | ps | ss_125C_1v71 temp=-40 | schematic | pfd bench | met |
| lpf_phase_lead | at least 58 | 65.11 | deg | ss_125C_1v71 | schematic | lpf bench | met |
| lpf_preset_on_resistance | at most 2 | 0.1804 | kOhm | ss_125C_1v71 | schematic | lpf bench | met |
| lpf_preset_leakage | at most 10 | 0.4172 | nA | ff_n40C_1v89 temp=125 | schematic | lpf bench | met |
| lpf_preset_on_resistance_cold | at most 2 | 1.684 | kOhm | ss_125C_1v71 temp=-40 | schematic | lpf bench | met |
| cp_current_mismatch | at most 5 | 0.9188 | % | ff_n40C_1v89 | schematic | cp bench | met |
| cp_trim_step | at most 4 | 3.864 | % | ss_125C_1v71 | schematic | cp bench | met |
| cp_trim_monotonic | at least 1 | 3.049 | % | ss_125C_1v71 | schematic | cp bench | met |
| cp_trim_span | at least 3 | 3.037 |  | tt_025C_1v80 | schematic | cp bench | met |
| cp_current_mid | at least 42 and at most 58 | 49.45 | uA | ss_125C_1v71 | schematic | cp bench | met |
| cp_leakage_off | at most 10 | 0.01433 | nA | ss_125C_1v71 | schematic | cp bench | met |
| cp_leakage_disabled_up | at most 10 | 0.01433 | nA | ss_125C_1v71 | schematic | cp bench | met |
| cp_leakage_disabled_down | at most 10 | 0.01433 | nA | ss_125C_1v71 | schematic | cp bench | met |
| cp_net_charge | at most 5 | 0.6458 | fC | tt_025C_1v80 | schematic | cp bench | met |
| cp_dump_tracking | at most 20 | 5.098 | mV | ff_n40C_1v89 | schematic | cp bench | met |
| cp_trim_step_temperature | at most 4 | 3.874 | % | ff_n40C_1v89 temp=125 | schematic | cp bench | met |
| cp_trim_span_temperature | at least 3 | 3.038 |  | ff_n40C_1v89 temp=-40 | schematic | cp bench | met |
| preset_hold | at most 5 | 0.09694 | mV | ss_125C_1v71 | schematic | preset bench | met |
| preset_settling | at most 1.2 | 0.3665 | us | ss_125C_1v71 | schematic | preset bench | met |
| preset_tap_hold | at most 5 | 1.208 | mV | ss_125C_1v71 | schematic | preset bench | met |
| clkgate_high_pulse | at least 0.9 | 1.013 | ratio | ss_125C_1v71 | schematic | clkgate bench | met |
| clkgate_low_pulse | at least 0.9 | 0.9733 | ratio | tt_025C_1v80 | schematic | clkgate bench | met |
| clkgate_pulse_count | at most 0 | 0 | pulses | tt_025C_1v80 | schematic | clkgate bench | met |
| clkgate_sampled_window | at most 0 | 0 | windows | tt_025C_1v80 | schematic | clkgate bench | met |
| vwindow_high_trip | at least 1.3 | 1.342 | V | ss_125C_1v71 | schematic | vwindow bench | met |
| vwindow_high_reach | at least 0.3 | 0.3602 | V | ss_125C_1v71 | schematic | vwindow bench | met |
| vwindow_low_trip | at most 0.55 | 0.4736 | V | ff_n40C_1v89 | schematic | vwindow bench | met |
| vwindow_low_reach | at least 0.3 | 0.4216 | V | ss_125C_1v71 | schematic | vwindow bench | met |
| vwindow_high_trip_temperature | at least 1.3 | 1.324 | V | ff_n40C_1v89 temp=-40 vdd=1.71 | schematic | vwindow bench | met |
| vwindow_high_reach_temperature | at least 0.3 | 0.3602 | V | ss_125C_1v71 temp=125 vdd=1.71 | schematic | vwindow bench | met |
| vwindow_low_trip_temperature | at most 0.55 | 0.4754 | V | ss_125C_1v71 temp=-40 vdd=1.89 | schematic | vwindow bench | met |
| vwindow_low_reach_temperature | at least 0.3 | 0.4216 | V | ss_125C_1v71 temp=125 vdd=1.71 | schematic | vwindow bench | met |
| vwindow_toggles | at most 0 | 0 | edges | tt_025C_1v80 | schematic | vwindow bench | met |
| vwindow_delay | at most 100 | 38.8 | ns | ss_125C_1v71 | schematic | vwindow bench | met |
| vwindow_current | at most 10 | 8.844 | uA | ff_n40C_1v89 | schematic | vwindow bench | met |
| vwindow_off_current | at most 10 | 0.4916 | nA | ss_125C_1v71 | schematic | vwindow bench | met |
| vwindow_off_outputs | at most 0.1 | 1.343e-07 | V | tt_025C_1v80 | schematic | vwindow bench | met |
| vwindow_vctrl_load | at most 20 | 2.067 | fF | ss_125C_1v71 | schematic | vwindow bench | met |
| vwindow_vctrl_current | at most 0.01 | 0 | nA | tt_025C_1v80 | schematic | vwindow bench | met |
<!-- end of results -->

The rows come from the specification's locked limits and from the project's own block rows. A row marked pending is listed with its reason in signoff/pending. The model carries the oscillator's lag behind vctrl, which the model bench measures at every corner. The datasheet (doc/datasheet.md) describes the design, the blocks, the controller and its registers, what the reference input and the output load must be, reset and the start-up timing.

### Whole loop at the slow corner

The whole transistor loop also ran once at ss_125C_1v71 with the extracted ring (`make loop-slow`, `signoff sim` after commit ef4a8c1, 65 minutes for the loop itself). It started as a retune does, in band 0 from the high preset level (1.258 V, 5 % fast by the table), and locked. Over the last microsecond of its 3.24 us run the phase moved 3.02 ps peak to peak, the output was 3.96 ppm below 1000 MHz, and the supply power was 12.05 mW. The model of that time, which took the pump's DC current, was 44.0 % off this run. The model now takes the current that the detector's pulses deliver (doc/failures/loop.md), and this run was not repeated since.

### Power by block

The whole loop locked at 1000 MHz at tt_025C_1v80 draws 12.75 mW on transistors and the controller 0.39 mW in the locked state, 13.14 mW in all (loop bench, clean-clone CI run of commit 3e3df4f). The block benches at the same corner split the analog part as below (schematics, ring extracted). The controller's line is its synthesised netlist on the kit's typical library with the activity of its own locked simulation, read by OpenSTA.

| block | power (mW) | bench, operating point and run |
|---|---|---|
| converter and ring | 8.47 | ring bench, band 2 at 0.925 V, 992.5 MHz, clean-clone CI run of commit 1aeea9c |
| output buffer | 2.67 | outbuf bench, 1 GHz, with its 20 uA bias copy, clean-clone CI run of commit 1aeea9c |
| divider | 0.67 | divider bench, N = 20 at 1 GHz, clean-clone CI run of commit 1aeea9c |
| clock gate, open | 0.43 | clock gate bench, 1.2 GHz, clean-clone CI run of commit 1aeea9c |
| bias | 0.35 | bias bench, clean-clone CI run of commit 1aeea9c |
| window comparator | 0.01 | vwindow bench, clean-clone CI run of commit 1aeea9c |
| detector, pump, filter and the rest | 0.15 | the whole loop less the rows above |
| controller (pll_ctrl), locked | 0.39 | loop bench, synthesised, before its clock tree, clean-clone CI run of commit 3e3df4f; 0.74 mW routed with its clock tree (flow bench, same run) |

## Benches

Each bench is a plain ngspice deck or a Python command bench under benches/, with its rows in a signoff fragment beside it. Run times are wall times on one thread of the 8-core CI machine with the other benches running beside it.

| bench | kind | blocks | what it measures | run time a corner |
|---|---|---|---|---|
| ring | Python | bias, v2i, ring (extracted), outbuf | band edges, overlap, tuning, steps, Kvco in 50 mV slices, supply sensitivity, band 0's reach, the crossings, the converter's and ring's power, every point read once the converter's tail lines have settled | 10 to 13 min on one core alone, 4.5 to 5 min a mismatch sample, 7 to 9 min a crossing |
| bias | deck | bias | currents, iref, preset levels, settling, start-up, power | 5 to 6 min |
| preset | deck | bias, pfd, cp, lpf | vctrl held at the preset level with the loop disabled, every trim code | 3 min |
| outbuf, outbuf_idle | deck | outbuf | duty, delay sensitivity, power, supply current with the bias off | 8 to 10 min, under a minute |
| divider | deck | divider | clock edges per fb period at 1.2 and 1.8 GHz with clk as slow as the buffer's slowest edges, fb width, clk's edges, power | 2 min |
| pfd | deck | pfd | reset pulse, gain near zero, skew, disabled outputs | under a minute |
| cp | deck | cp | trim steps and span, up/down mismatch, leakage, net charge | 0.5 to 1.5 min |
| lpf | deck | lpf | phase lead, preset switch | under a minute |
| flow | Python (OpenROAD flow) | pll_ctrl | the controller with its clock gates through the stock sky130hd flow: route and antenna violations, setup and hold slack at the slow and fast views and at both crossings, the clock gates' enable checks, area, cells, the routed controller's locked-state power | 18 min on 2 cores, no corner |
| clkgate | deck | outbuf, clkgate | shortest pulses at the gated clock against the ungated one with the enable stepped through a clock period at 1.2 GHz, clk from the output buffer, pulse count, delay, power | under a minute |
| vwindow | deck | vwindow | trip points on a slow vctrl ramp at every corner and at -40 and 125 C with 1.71 and 1.89 V, delay to each rail, current on and off, load and DC current on vctrl | 15 s (alone) |
| spur | Python | all but clkgate and vwindow | reference spur at the band, gain, lock voltage and trim that the loop takes | 6 to 12 min, 6 to 7 min a mismatch sample |
| ripple | Python | bias, v2i, ring, outbuf, the divider's clock input stage, lpf, clkgate | time interval error under 20 mV of supply ripple at 100 MHz, cycle-to-cycle jitter at 10 to 300 MHz against the model | 30 to 34 min |
| logic | Python (cocotb on Icarus) | pll_ctrl | self-checking controller bench around the model, reset test | 3 min, no corner |
| model | Python | all eleven | block parameters with the oscillator's lag, the relock sweep of the RTL around the model (every change of N on both tables, retunes that end in a search, forced lock time-outs), fine tuning curves for the bands that the RTL picks, the model's figures from those picks, gate error, the loop after a retune on the other temperature's table and the die that stays locked across the range, settling run, ten transistor cycles; stops after the lag if the model's loop already misses its window | 25 min alone at tt_025C_1v80 (commit ff460e4), 39 to 42 min beside the other CI benches (clean-clone CI run of commit 2952046) |
| loop | Python | all eleven | whole transistor loop at 1000 MHz from the preset path, at tt_025C_1v80, after measuring what its model reads (tuning table, the N = 20 band's curve, pump, filter, detector, lag), then the controller's locked-state power from its synthesised netlist and a locked stretch of its own gate-level simulation | 30 min alone (commit e67131f), 37 to 63 min beside the other CI benches |
| aggressor | Python (`make aggressor`, outside CI) | bias, v2i, ring (extracted), outbuf, divider, lpf, clkgate, decap, ten kit inverter tapers | clk's time interval error beside ten pad drivers on shared 1 nH supply pins | 11 to 17 min a corner |
| ring_alone | deck (signoff/ring.toml) | ring (extracted) | band 0 at the top and band 15 at the bottom of the window with converter-sized tail diodes | under a minute |

The times are those of the clean-clone CI run of commit d791f49, with the other benches running beside each one, unless marked alone (one `signoff sim` at a time). The aggressor bench's are from the `signoff sim` runs after commit 52a564e, each with a few other runs beside it (12 to 17 minutes), and from `make aggressor` on commit 1aeea9c (11 to 14 minutes, the first corner beside the end of a CI run and the other two alone).

## Tools

The project needs these on the machine: ngspice 45, the SKY130 kit (sky130A) under $PDK_ROOT, Icarus Verilog 13, Python 3.11 with the packages pinned in requirements.txt (cocotb 2.1.0 among them), GNU make and patch, Magic, Netgen and KLayout (which `signoff` runs for the drawn ring's DRC, LVS and extraction), OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME with its sky130hd platform (the controller's flow), OpenSTA (`sta`, which the loop bench runs for the controller's power), and `signoff`, the sign-off command that judges every row at every corner (its verdict is described under Running).

## Commands

Every target that runs a bench with the ring in it first draws build/layout/ring.gds from layout/ring.py when the file is missing or older than the script. The run times are wall times, on one thread unless a core count is given. Those beside other benches come from clean-clone CI runs, and those marked alone from one `signoff sim` at a time.

| target | what it runs | run time |
|---|---|---|
| `make loop` | loop bench at tt_025C_1v80, with the controller's locked-state power | 30 min alone (`signoff sim` at commit e67131f), 37 to 63 min beside the other CI benches (CI runs of commits 6fa5e60 and d791f49) |
| `make loop-slow` | loop bench at ss_125C_1v71 with the extracted ring; exits non-zero while a row there misses | 65 min for the loop itself (`signoff sim` after commit ef4a8c1) |
| `make build` | the ring's GDS, and every gm/ID table read back | 1 s (CI run of commit 6fa5e60) |
| `make layout` | the ring's GDS into build/layout/ring.gds, drawn again every time | under a second |
| `make model CORNER=c` | model bench at one corner | 17 to 24 min alone, 44 to 49 min beside the other CI benches |
| `make ring CORNER=c` | ring bench at one corner, with the crossing rows that name it and, at tt_025C_1v80, the mismatch samples | 10 to 13 min alone for the corner, 4.5 to 5 min more a mismatch sample and 7 to 9 min a crossing |
| `make ring-settle CORNER=c` | the same twice, the second time with every settling time and window doubled, and a check that every row agrees within 5 % | about 40 min |
| `make logic` | the controller's self-checking bench and reset test | 3 min |
| `make flow` | the controller through the stock OpenROAD flow, with its slack and violations | 10 to 18 min on 2 cores (CI runs of commits 6fa5e60 and d791f49) |
| `make aggressor` | aggressor bench at the three corners, outside CI | 33 to 51 min (11 to 17 min a corner) |
| `make bench BENCH=name CORNER=c` | any bench at one corner | see the bench table |
| `make signoff` | `signoff run` on every configuration in signoff/ | 58 to 82 min on 8 cores (CI runs of commits 7a8cfdc to 3e3df4f) |
| `make sizing` | every gm/ID table swept again in ngspice into sizing/tables | 18 s (a clean clone of commit 70e7195, whose tables it wrote again unchanged) |
| `make test` | pytest (measurement code, model, controller's relock runner and power script, the flow's report readers, a fresh clone's make targets) | about 25 s (540 tests at commit b8eb8ce) |
| `make plots` | redraws the datasheet plots from the latest ring, loop and model runs | seconds |

`python3 -m armoredring.model PARAMS` prints the model's table for every N from 10 to 20 from a parameter file that the model bench writes in its run folder (params.json). `python3 -m armoredring.relock PARAMS DIR` runs the relock sweep of the RTL around the model on such a file (about 2 minutes), and `python3 -m armoredring.ctrl_power PARAMS DIR --analog-mw P` the controller's locked-state power (a few minutes). CI runs `.ci/run`, which installs what it uses, runs `make build` and `make test`, and then `signoff run` on every configuration in signoff/.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the top (pll.spice) that the loop decks include |
| rtl/ | pll_ctrl, one SystemVerilog module a file |
| flow/ | the controller's stock OpenROAD flow: design configuration, constraints and the script that runs it and reads its reports |
| sizing/ | gm/ID tables, the sizing script of each block, and two trial scripts that the design notes cite |
| benches/ | ngspice decks and Python command benches, with their signoff fragments |
| armoredring/ | measurement code, the parameter file, the phase-domain model and the relock runner |
| layout/ | the ring's layout script (gdstk), which `make layout` runs into build/layout/ring.gds, and its picture |
| signoff/ | the locked limits, the models configuration (every block and row), the drawn ring's own configuration and the pending list |
| doc/ | datasheet, registers, design review, control rules, design failures, plots |
| tests/ | pytest tests, the logic bench (tests/logic), their inputs in tests/cases, planted faults in tests/faults |
