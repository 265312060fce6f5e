.subckt hoylen_replica vdd vss trim v2 vrep vfrep vbn

* a quarter of the stage3 common source, and a twentieth of its output, on only while
* trim is high. Every device is a whole finger of its stage3 counterpart, so the
* ratios hold across corners and the replica trips within about 5 mV of v2 of the
* main output's balance.
xcsen cs trim_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   $ a quarter of the stage3 cut-off
xcs mir v2 cs vdd sg13_lv_pmos w=4u l=0.15u   $ one finger of the stage3 pmos, 5 uA
xmd mir mir vss vss sg13_lv_nmos w=2u l=0.3u   $ one finger of the stage3 diode
xout vrep mir vss vss sg13_lv_nmos w=6u l=0.3u ng=3   $ three diode fingers, 15 uA

xref lg vbn enable vss sg13_lv_nmos w=5u l=2u ng=5   $ five bias units, 5 uA
xld lg lg vdd vdd sg13_lv_pmos w=2u l=0.5u   $ the stage3 diode
xloaden ls trim_n vdd vdd sg13_lv_pmos w=3u l=0.13u   $ a twentieth of the stage3 cut-off
xload vrep lg ls vdd sg13_lv_pmos w=6u l=0.5u ng=3   $ three diode fingers, 15 uA

* the follower's level at balance, which holds vf while the output is parked, so that
* cc2 carries its closed-loop charge when the loop closes
xv2 v2rep v2rep vdd vdd sg13_lv_pmos w=4u l=0.15u   $ one finger of the stage3 pmos at 5 uA
xv2ref v2rep vbn enable vss sg13_lv_nmos w=5u l=2u ng=5   $ five bias units, 5 uA
xvf vdd v2rep vfrep vss sg13_lv_nmos w=10u l=0.3u   $ one follower finger
xvfsink vfrep vbn enable vss sg13_lv_nmos w=6u l=2u ng=6   $ six bias units, a follower finger's 6 uA

xrefen enable trim vss vss sg13_lv_nmos w=2u l=0.13u   $ 16 uA in three branches
xinvn trim_n trim vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp trim_n trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclamp vrep trim_n vss vss sg13_lv_nmos w=0.3u l=0.13u   $ decide input low while off

* pull-ups while off, so that no node of the replica is held by leakage alone in closed
* loop; vfrep then follows v2rep through xvf
xlgoff lg trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xv2off v2rep trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlsoff ls trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends
