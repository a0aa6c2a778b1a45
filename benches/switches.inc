* Switch devices of the cores and the stated maximum RF input

* stated maximum RF input, dBm into 100 ohm differential
* It lies below the lowest input at which a judged voltage reaches the kit's documented range, over
* both variants and every corner: the forward p-well voltage of hplp90's shunt stack, at +5.3 dBm at
* ss_cold with the step held 200 ns and read without device bypass (interpolated between the steps at
* +5 and +10 dBm).
.param p_max_rf=5

* Each line names a device, then its drain, source, gate, p-well and deep n-well, as nets under
* xdut. The post scripts read these lines from the log and need every net among the saved terminals.
* Drain and source follow the schematic. The extracted fingers alternate them, which no voltage that
* is read depends on.
.control
echo switch u45_ss1_p x1_p xblock.xu45.t_p xblock.xu45.gs1_p pw45_1p dnw45_p
echo switch u45_ss2_p xblock.xu45.t_p x2_p xblock.xu45.gs2_p pw45_2p dnw45_p
echo switch u45_sp1_p xblock.xu45.t_p xblock.xu45.m_p xblock.xu45.gp1_p pw45_3p dnw45_p
echo switch u45_sp2_p xblock.xu45.m_p y45_p xblock.xu45.gp2_p pw45_4p dnw45_p
echo switch u45_ss1_n x1_n xblock.xu45.t_n xblock.xu45.gs1_n pw45_1n dnw45_n
echo switch u45_ss2_n xblock.xu45.t_n x2_n xblock.xu45.gs2_n pw45_2n dnw45_n
echo switch u45_sp1_n xblock.xu45.t_n xblock.xu45.m_n xblock.xu45.gp1_n pw45_3n dnw45_n
echo switch u45_sp2_n xblock.xu45.m_n y45_n xblock.xu45.gp2_n pw45_4n dnw45_n
echo switch u90_ss1_p x3_p xblock.xu90.t_p xblock.xu90.gs1_p pw90_1p dnw90_p
echo switch u90_ss2_p xblock.xu90.t_p x4_p xblock.xu90.gs2_p pw90_2p dnw90_p
echo switch u90_sp1_p xblock.xu90.t_p xblock.xu90.m_p xblock.xu90.gp1_p pw90_3p dnw90_p
echo switch u90_sp2_p xblock.xu90.m_p y90_p xblock.xu90.gp2_p pw90_4p dnw90_p
echo switch u90_ss1_n x3_n xblock.xu90.t_n xblock.xu90.gs1_n pw90_1n dnw90_n
echo switch u90_ss2_n xblock.xu90.t_n x4_n xblock.xu90.gs2_n pw90_2n dnw90_n
echo switch u90_sp1_n xblock.xu90.t_n xblock.xu90.m_n xblock.xu90.gp1_n pw90_3n dnw90_n
echo switch u90_sp2_n xblock.xu90.m_n y90_n xblock.xu90.gp2_n pw90_4n dnw90_n

* nets to save, besides vdd
set terminals = ( x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n )
set terminals = ( $terminals xblock.xu45.t_p xblock.xu45.t_n xblock.xu45.m_p xblock.xu45.m_n )
set terminals = ( $terminals xblock.xu90.t_p xblock.xu90.t_n xblock.xu90.m_p xblock.xu90.m_n )
set terminals = ( $terminals xblock.xu45.gs1_p xblock.xu45.gs2_p xblock.xu45.gp1_p xblock.xu45.gp2_p )
set terminals = ( $terminals xblock.xu45.gs1_n xblock.xu45.gs2_n xblock.xu45.gp1_n xblock.xu45.gp2_n )
set terminals = ( $terminals xblock.xu90.gs1_p xblock.xu90.gs2_p xblock.xu90.gp1_p xblock.xu90.gp2_p )
set terminals = ( $terminals xblock.xu90.gs1_n xblock.xu90.gs2_n xblock.xu90.gp1_n xblock.xu90.gp2_n )
set terminals = ( $terminals pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n )
set terminals = ( $terminals pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n )
set terminals = ( $terminals dnw45_p dnw45_n dnw90_p dnw90_n )
.endc
