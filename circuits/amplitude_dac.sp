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

.ends amplitude_dac
