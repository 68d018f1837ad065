* ANALOG PATH
* vtap is inp and vsense is inn, so decision is 1 (hot) when the sensor lies below the tap
.subckt kotis_analog vref vdd vss en fold row[15] row[14] row[13] row[12] row[11] row[10] row[9]
+ row[8] row[7] row[6] row[5] row[4] row[3] row[2] row[1] row[0] col[15] col[14] col[13] col[12]
+ col[11] col[10] col[9] col[8] col[7] col[6] col[5] col[4] col[3] col[2] col[1] col[0] strobe
+ decision
Xsensor vref vss en fold vsense kotis_sensor
Xladder vref vdd vss en row[15] row[14] row[13] row[12] row[11] row[10] row[9] row[8] row[7] row[6]
+ row[5] row[4] row[3] row[2] row[1] row[0] col[15] col[14] col[13] col[12] col[11] col[10] col[9]
+ col[8] col[7] col[6] col[5] col[4] col[3] col[2] col[1] col[0] vtap kotis_ladder
Xcomparator vdd vss vref en strobe vtap vsense decision kotis_comparator

* WIRE LOADS
* The routes to and from the controller are booked here, so that every bench driving the analog path carries
* them. Each is a length across the macro at 0.15 fF/um. vtap's 20 fF is in the ladder.

* sensor to the preamp, 330 um of Metal2. No layout of the macro fixes the sensor's place yet, so vsense, the
* slowest node of a fold slot, takes the offset deck's 50 fF rather than the comparator deck's 20 fF
Xwire_vsense vsense vss cparasitic C=50f
* controller to the sensor, the ladder's foot and the preamp, 300 um of Metal2
Xwire_en en vss cparasitic C=45f
* controller to the sensor's bypass switch, 100 um of Metal2
Xwire_fold fold vss cparasitic C=15f
* controller to the StrongARM and back, 130 um of Metal2 each
Xwire_strobe strobe vss cparasitic C=20f
Xwire_decision decision vss cparasitic C=20f
* controller to the row switches, 20 to 160 um of Metal3, taken at 100 um
Xwire_row0 row[0] vss cparasitic C=15f
Xwire_row1 row[1] vss cparasitic C=15f
Xwire_row2 row[2] vss cparasitic C=15f
Xwire_row3 row[3] vss cparasitic C=15f
Xwire_row4 row[4] vss cparasitic C=15f
Xwire_row5 row[5] vss cparasitic C=15f
Xwire_row6 row[6] vss cparasitic C=15f
Xwire_row7 row[7] vss cparasitic C=15f
Xwire_row8 row[8] vss cparasitic C=15f
Xwire_row9 row[9] vss cparasitic C=15f
Xwire_row10 row[10] vss cparasitic C=15f
Xwire_row11 row[11] vss cparasitic C=15f
Xwire_row12 row[12] vss cparasitic C=15f
Xwire_row13 row[13] vss cparasitic C=15f
Xwire_row14 row[14] vss cparasitic C=15f
Xwire_row15 row[15] vss cparasitic C=15f
* controller to the head of each column line, 80 um of Metal3; the ladder holds the line itself
Xwire_col0 col[0] vss cparasitic C=12f
Xwire_col1 col[1] vss cparasitic C=12f
Xwire_col2 col[2] vss cparasitic C=12f
Xwire_col3 col[3] vss cparasitic C=12f
Xwire_col4 col[4] vss cparasitic C=12f
Xwire_col5 col[5] vss cparasitic C=12f
Xwire_col6 col[6] vss cparasitic C=12f
Xwire_col7 col[7] vss cparasitic C=12f
Xwire_col8 col[8] vss cparasitic C=12f
Xwire_col9 col[9] vss cparasitic C=12f
Xwire_col10 col[10] vss cparasitic C=12f
Xwire_col11 col[11] vss cparasitic C=12f
Xwire_col12 col[12] vss cparasitic C=12f
Xwire_col13 col[13] vss cparasitic C=12f
Xwire_col14 col[14] vss cparasitic C=12f
Xwire_col15 col[15] vss cparasitic C=12f
.ends kotis_analog

* MONITOR
.subckt kotis vref vdd vss clk rst_n en cal[1] cal[0] trim[6] trim[5] trim[4] trim[3] trim[2]
+ trim[1] trim[0] fold_trim[3] fold_trim[2] fold_trim[1] fold_trim[0] flag[5] flag[4] flag[3]
+ flag[2] flag[1] flag[0] valid hot
Xcontrol clk decision en fold hot pwr_en rst_n strobe valid vdd vss cal[1] cal[0] col[15] col[14]
+ col[13] col[12] col[11] col[10] col[9] col[8] col[7] col[6] col[5] col[4] col[3] col[2] col[1]
+ col[0] flag[5] flag[4] flag[3] flag[2] flag[1] flag[0] fold_trim[3] fold_trim[2] fold_trim[1]
+ fold_trim[0] row[15] row[14] row[13] row[12] row[11] row[10] row[9] row[8] row[7] row[6] row[5]
+ row[4] row[3] row[2] row[1] row[0] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ kotis_ctrl
Xanalog vref vdd vss pwr_en fold row[15] row[14] row[13] row[12] row[11] row[10] row[9] row[8]
+ row[7] row[6] row[5] row[4] row[3] row[2] row[1] row[0] col[15] col[14] col[13] col[12] col[11]
+ col[10] col[9] col[8] col[7] col[6] col[5] col[4] col[3] col[2] col[1] col[0] strobe decision
+ kotis_analog
.ends kotis
