* Amplitude reference DAC

.subckt amplitude_dac vdd vss ibias analog_awake code0 code1 code2 code3 code4 code5 vbp

* Take the bias current
* The input is a wide-swing cascode mirror. The resistor lifts the cascode gates
* 0.23 V above the mirror gate, so the diode and every bit run at the same Vds of
* about 0.18 V whatever vbp does, and ibias stays under 0.75 V at ss.
xlevel ibias mirror vss rppd w=0.5u l=77u b=0                                                               ; 40 kohm
xinput_cascode mirror ibias input_drain vss sg13_lv_nmos w=1.2u l=0.5u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  ; four cascode units, denser than the bits
xdiode input_drain mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u          ; four units of 0.5/0.5 for 5.84 uA

* Sink the binary bit currents
xbit0 bit_drain0 mirror vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; one unit, 1.46 uA
xbit1 bit_drain1 mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u       ; two units
xbit2 bit_drain2 mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u       ; four units
xbit3 bit_drain3 mirror vss vss sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u       ; eight units
xbit4 bit_drain4 mirror vss vss sg13_lv_nmos w=8u l=0.5u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u    ; sixteen units
xbit5 bit_drain5 mirror vss vss sg13_lv_nmos w=16u l=0.5u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u   ; thirty-two units

* Switch the bits by code
xswitch0 switched0 code0 bit_drain0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same density as the bits, 3 to 6 mV each
xswitch1 switched1 code1 bit_drain1 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u  ; same density as the bits
xswitch2 switched2 code2 bit_drain2 vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u  ; same density as the bits
xswitch3 switched3 code3 bit_drain3 vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u  ; same density as the bits
xswitch4 switched4 code4 bit_drain4 vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u  ; same density as the bits
xswitch5 switched5 code5 bit_drain5 vss sg13_lv_nmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u  ; same density as the bits

* Force every bit on during the wake kick
xkick0 switched0 kick bit_drain0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as the code switches
xkick1 switched1 kick bit_drain1 vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xkick2 switched2 kick bit_drain2 vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xkick3 switched3 kick bit_drain3 vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xkick4 switched4 kick bit_drain4 vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xkick5 switched5 kick bit_drain5 vss sg13_lv_nmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u

* Cascode the bits
* The switches sit below the cascodes, where their source is near vss and a small
* device conducts well even with the code at 1.08 V.
xcascode0 vbp ibias switched0 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; unit of 0.3/0.5, same density as the input cascode
xcascode1 vbp ibias switched1 vss sg13_lv_nmos w=0.6u l=0.5u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; same density as the input cascode
xcascode2 vbp ibias switched2 vss sg13_lv_nmos w=1.2u l=0.5u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; same density as the input cascode
xcascode3 vbp ibias switched3 vss sg13_lv_nmos w=2.4u l=0.5u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; same density as the input cascode
xcascode4 vbp ibias switched4 vss sg13_lv_nmos w=4.8u l=0.5u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u  ; same density as the input cascode
xcascode5 vbp ibias switched5 vss sg13_lv_nmos w=9.6u l=0.5u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u  ; same density as the input cascode

* Form the reference diode
xreference vbp vbp vdd vdd sg13_lv_pmos w=64u l=0.3u ng=128 as=12.4p ad=12.2p ps=115.6u pd=112.6u  ; 128 units of 0.5/0.3, so each array unit carries I_ref/128 (0.72 uA, 0.5 mA full scale)

* Add the low range
* Below code 8 a second diode of 512 units joins the reference, and bits of four times the
* low code's weight feed it, so the reference line settles on five times the current with
* the same unit current. The low bits sink from the extra diode's own drain, so the link
* switch carries only their mismatch and drops no voltage into the mirror ratio.
xlow_bit0 low_drain0 mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u           ; four units, 4 x 1.46 uA
xlow_bit1 low_drain1 mirror vss vss sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u           ; eight units
xlow_bit2 low_drain2 mirror vss vss sg13_lv_nmos w=8u l=0.5u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u        ; sixteen units
xlow_range0 low_mid0 fine low_drain0 vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u     ; same density as the bits
xlow_range1 low_mid1 fine low_drain1 vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xlow_range2 low_mid2 fine low_drain2 vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xlow_switch0 low_switched0 code0 low_mid0 vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xlow_switch1 low_switched1 code1 low_mid1 vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xlow_switch2 low_switched2 code2 low_mid2 vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xlow_cascode0 extra_drain ibias low_switched0 vss sg13_lv_nmos w=1.2u l=0.5u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u     ; same density as the bit cascodes
xlow_cascode1 extra_drain ibias low_switched1 vss sg13_lv_nmos w=2.4u l=0.5u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xlow_cascode2 extra_drain ibias low_switched2 vss sg13_lv_nmos w=4.8u l=0.5u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xextra extra_drain vbp vdd vdd sg13_lv_pmos w=256u l=0.3u ng=512 as=49.6p ad=48.8p ps=462.4u pd=450.4u         ; 512 units, four times the reference diode
xlink extra_drain link_n vbp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; carries the low bits' mismatch only

* Select the low range
* fine is high in sleep or with codes 3 to 5 all low. In sleep the pull-up holds it at
* vdd, so the code PMOS stack sees no drain bias, as in the idle detector below.
xfine_awake_p fine analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, static logic
xfine_stack5 fine_stack5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfine_stack4 fine_stack4 code4 fine_stack5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfine_stack3 fine code3 fine_stack4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfine_awake_n fine analog_awake fine_any vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfine_any3 fine_any code3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfine_any4 fine_any code4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfine_any5 fine_any code5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Link the extra diode in the low range, except during the kick
xlink_pf link_n fine vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
xlink_pk link_n kick_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlink_nf link_n fine link_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlink_nk link_mid kick_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Time the wake kick
* Each time the path leaves idle, every bit is forced on until one mirror unit has pulled
* 40 fF from vdd through the inverter's trip point, about 15 ns after the mirror comes up.
* Full-scale unit current charges the array's segment nodes and unit drains, which at
* code 1 (11 nA a unit) take hundreds of ns on their own, and the reference line then
* settles back up onto its code from below. A 19 fF timer left them short at ss_1v08_m40c.
xtimer_p timer active vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; holds the timer at vdd while idle
xtimer_n timer mirror vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; one bit unit, 1.46 uA
xtimer_cap timer vss cap_cmim w=5.2u l=5.2u                                                         ; about 40 fF
xdone_p done timer vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; minimum
xdone_n done timer vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_pi kick_mid idle vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; NOR of idle and done
xkick_pd kick done kick_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick_ni kick idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_nd kick done vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_inv_p kick_n kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_inv_n kick_n kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Detect sleep or code 0
* In sleep the pull-up holds idle at vdd, so the code PMOS stack sees no drain bias
* and draws nothing even with the codes at a vddd level below vdd.
xidle_awake_p idle analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, static logic
xidle_stack5 stack5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; minimum, static logic
xidle_stack4 stack4 code4 stack5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum
xidle_stack3 stack3 code3 stack4 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum
xidle_stack2 stack2 code2 stack3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum
xidle_stack1 stack1 code1 stack2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum
xidle_stack0 idle code0 stack1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; minimum
xidle_awake_n idle analog_awake any vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, static logic
xidle_any0 any code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; minimum
xidle_any1 any code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; minimum
xidle_any2 any code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; minimum
xidle_any3 any code3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; minimum
xidle_any4 any code4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; minimum
xidle_any5 any code5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; minimum

* Pull vbp to vdd when idle
xactive_p active idle vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; minimum, drives one gate
xactive_n active idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; minimum
xpull_up vbp active vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; parks 2 pF within a few ns

* Discharge the mirror in sleep
xasleep_p asleep analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, static logic
xasleep_n asleep analog_awake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
xdischarge_input ibias asleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum, fully on in sleep
xdischarge_mirror mirror asleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* Add the wire estimate
cwire_vbp vbp vss 50f
cwire_extra extra_drain vss 20f
cwire_kick kick vss 20f

.ends amplitude_dac
