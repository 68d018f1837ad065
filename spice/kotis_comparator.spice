.subckt kotis_comparator vdd vss vref en strobe inp inn hot
xpreamp vdd vss vref en inp inn pre_p pre_n kotis_preamp
xstrongarm vdd vss strobe en pre_p pre_n arm_p arm_n kotis_strongarm
xlatch vdd vss arm_n arm_p en hot hot_n kotis_latch

* WIRE LOADS
xwire_pre_p pre_p vss cparasitic c=5f
xwire_pre_n pre_n vss cparasitic c=5f
xwire_arm_p arm_p vss cparasitic c=3f
xwire_arm_n arm_n vss cparasitic c=3f
.ends
