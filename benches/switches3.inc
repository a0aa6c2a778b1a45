* Switch devices of the polarity swap

* Lines and nets as in switches.inc, which must come first.
.control
echo switch s180_sa1_p c1_p xs180.xswap.ma_p xs180.xswap.ga1_p pw180_a1p dnw180
echo switch s180_sa2_p xs180.xswap.ma_p c2_p xs180.xswap.ga2_p pw180_a2p dnw180
echo switch s180_sa1_n c1_n xs180.xswap.ma_n xs180.xswap.ga1_n pw180_a1n dnw180
echo switch s180_sa2_n xs180.xswap.ma_n c2_n xs180.xswap.ga2_n pw180_a2n dnw180
echo switch s180_sb1_p c1_p xs180.xswap.mb_p xs180.xswap.gb1_p pw180_b1p dnw180
echo switch s180_sb2_p xs180.xswap.mb_p c2_n xs180.xswap.gb2_p pw180_b2p dnw180
echo switch s180_sb1_n c1_n xs180.xswap.mb_n xs180.xswap.gb1_n pw180_b1n dnw180
echo switch s180_sb2_n xs180.xswap.mb_n c2_p xs180.xswap.gb2_n pw180_b2n dnw180

set terminals = ( $terminals c1_p c1_n c2_p c2_n )
set terminals = ( $terminals xs180.xswap.ma_p xs180.xswap.ma_n xs180.xswap.mb_p xs180.xswap.mb_n )
set terminals = ( $terminals xs180.xswap.ga1_p xs180.xswap.ga2_p xs180.xswap.ga1_n xs180.xswap.ga2_n )
set terminals = ( $terminals xs180.xswap.gb1_p xs180.xswap.gb2_p xs180.xswap.gb1_n xs180.xswap.gb2_n )
set terminals = ( $terminals pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n )
set terminals = ( $terminals dnw180 )
.endc
