* =============================================================================
* clock_converter.sp  small-swing differential clock to CMOS
* =============================================================================

.subckt clock_converter inp inn out vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xmbias  bias   bias   vdd  vdd sg13_lv_pmos w=2u    l=0.3u  ng=1 $ about 55 uA
xrbias  bias   vss    vss      rppd         w=1u    l=26.7u b=0 $ 7 kohm

* -----------------------------------------------------------------------------
* Input pair with nmos diode loads
* -----------------------------------------------------------------------------
* The diode loads hold both drains near an nmos gate-source voltage, which
* tracks the trip point of the squaring inverters over corners. The
* cross-coupled pair is kept just short of the diode width to avoid hysteresis.
xmtail  tail   bias   vdd  vdd sg13_lv_pmos w=11u   l=0.3u  ng=2 $ about 0.3 mA
xminp   fall   inp    tail vdd sg13_lv_pmos w=4u    l=0.13u ng=2 $ about 8 fF on each rx_amp output
xminn   rise   inn    tail vdd sg13_lv_pmos w=4u    l=0.13u ng=2
xmdioa  fall   fall   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1 $ drains balance near 0.7 V
xmdiob  rise   rise   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1
xmcrsa  fall   rise   vss  vss sg13_lv_nmos w=0.9u  l=0.13u ng=1
xmcrsb  rise   fall   vss  vss sg13_lv_nmos w=0.9u  l=0.13u ng=1

* -----------------------------------------------------------------------------
* Squaring inverters
* -----------------------------------------------------------------------------
xmsqap  high   fall   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1 $ trip just below the 0.7 V balance
xmsqan  high   fall   vss  vss sg13_lv_nmos w=1.4u  l=0.13u ng=1
xmsqbp  low    rise   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1
xmsqbn  low    rise   vss  vss sg13_lv_nmos w=1.4u  l=0.13u ng=1

* -----------------------------------------------------------------------------
* Cross-coupled keeper
* -----------------------------------------------------------------------------
* The squared phases are complementary. The keeper pulls their crossings
* together, which averages the skew of the two single-ended paths.
xmkeepap high  low    vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ about a third of the squaring inverter
xmkeepan high  low    vss  vss sg13_lv_nmos w=0.37u l=0.13u ng=1
xmkeepbp low   high   vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmkeepbn low   high   vss  vss sg13_lv_nmos w=0.37u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Output buffer, with a matching dummy on the other phase
* -----------------------------------------------------------------------------
* Both stages are skewed toward the nmos. That trims the rise and fall delay
* difference of the whole path, rx_amp included, toward zero.
xmbufap mid    high   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1 $ nmos-heavy to trim the duty
xmbufan mid    high   vss  vss sg13_lv_nmos w=1.6u  l=0.13u ng=1
xmdumap spare  low    vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1 $ same load on both phases
xmduman spare  low    vss  vss sg13_lv_nmos w=1.6u  l=0.13u ng=1
xmoutp  out    mid    vdd  vdd sg13_lv_pmos w=6u    l=0.13u ng=2 $ 20 fF clock_buffer input
xmoutn  out    mid    vss  vss sg13_lv_nmos w=5u    l=0.13u ng=2

.ends clock_converter
