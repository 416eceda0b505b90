.subckt delay_line input output code0 code1 code2 code3 code4 code5 vdd vss

* thermometer decode
xp1a nor1a code3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; three in series, three times the width
xp1b nor1b code4 nor1a vdd sg13_lv_pmos w=0.9u l=0.13u ; three in series, three times the width
xp1c decode1_b code5 nor1b vdd sg13_lv_pmos w=0.9u l=0.13u ; three in series, three times the width
xn13 decode1_b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static node, minimum width
xn14 decode1_b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static node, minimum width
xn15 decode1_b code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static node, minimum width

xp2a nor2a code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xp2b decode2_b code5 nor2a vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xn2a decode2_b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static node, minimum width
xn2b decode2_b code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static node, minimum width

xp3a aoi3a code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xp3b aoi3a code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xp3c decode3_b code5 aoi3a vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xn3a decode3_b code3 aoi3b vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width
xn3b aoi3b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width
xn3c decode3_b code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static node, minimum width

xp5a oai5a code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xp5b decode5_b code4 oai5a vdd sg13_lv_pmos w=0.6u l=0.13u ; two in series, twice the width
xp5c decode5_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static node, minimum width
xn5a decode5_b code3 oai5b vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width
xn5b decode5_b code4 oai5b vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width
xn5c oai5b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width

xp6a decode6_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static node, minimum width
xp6b decode6_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static node, minimum width
xn6a decode6_b code4 nand6a vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width
xn6b nand6a code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ; two in series, twice the width

xp7a decode7_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static node, minimum width
xp7b decode7_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static node, minimum width
xp7c decode7_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static node, minimum width
xn7a decode7_b code3 nand7a vss sg13_lv_nmos w=0.45u l=0.13u ; three in series, three times the width
xn7b nand7a code4 nand7b vss sg13_lv_nmos w=0.45u l=0.13u ; three in series, three times the width
xn7c nand7b code5 vss vss sg13_lv_nmos w=0.45u l=0.13u ; three in series, three times the width

* select drivers
* Every edge of a loaded stage pushes the channel charge of its load gates through these drivers,
* so each is sized per load unit it serves (m). With one small driver per line the heavy lines
* bounced, lost delay against the binary lines and broke monotonicity at codes 7 to 8.
xpd_therm1 therm1 decode1_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm1 therm1 decode1_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm1 therm1_b therm1 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm1 therm1_b therm1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpd_therm2 therm2 decode2_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm2 therm2 decode2_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm2 therm2_b therm2 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm2 therm2_b therm2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpd_therm3 therm3 decode3_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm3 therm3 decode3_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm3 therm3_b therm3 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm3 therm3_b therm3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpd_therm5 therm5 decode5_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm5 therm5 decode5_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm5 therm5_b therm5 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm5 therm5_b therm5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpd_therm6 therm6 decode6_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm6 therm6 decode6_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm6 therm6_b therm6 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm6 therm6_b therm6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpd_therm7 therm7 decode7_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm7 therm7 decode7_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm7 therm7_b therm7 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm7 therm7_b therm7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_therm4 therm4_b code5 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xne_therm4 therm4_b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpd_therm4 therm4 therm4_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 ; sixteen load units, two stages of eight
xnd_therm4 therm4 therm4_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 ; sixteen load units, two stages of eight
xpe_bit0 bit0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u m=2 ; two load units, one per stage
xne_bit0 bit0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 ; two load units, one per stage
xpd_bit0 bit0 bit0_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=2 ; two load units, one per stage
xnd_bit0 bit0 bit0_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 ; two load units, one per stage
xpe_bit1 bit1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u m=4 ; four load units, two per stage
xne_bit1 bit1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; four load units, two per stage
xpd_bit1 bit1 bit1_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=4 ; four load units, two per stage
xnd_bit1 bit1 bit1_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; four load units, two per stage
xpe_bit2 bit2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u m=8 ; eight load units, four per stage
xne_bit2 bit2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 ; eight load units, four per stage
xpd_bit2 bit2 bit2_b vdd vdd sg13_lv_pmos w=1u l=0.13u m=8 ; eight load units, four per stage
xnd_bit2 bit2 bit2_b vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 ; eight load units, four per stage

* select line wires
xw_therm1 therm1 vss cparasitic c=5f ; runs along two stages
xw_therm1_b therm1_b vss cparasitic c=5f ; runs along two stages
xw_therm2 therm2 vss cparasitic c=5f ; runs along two stages
xw_therm2_b therm2_b vss cparasitic c=5f ; runs along two stages
xw_therm3 therm3 vss cparasitic c=5f ; runs along two stages
xw_therm3_b therm3_b vss cparasitic c=5f ; runs along two stages
xw_therm5 therm5 vss cparasitic c=5f ; runs along two stages
xw_therm5_b therm5_b vss cparasitic c=5f ; runs along two stages
xw_therm6 therm6 vss cparasitic c=5f ; runs along two stages
xw_therm6_b therm6_b vss cparasitic c=5f ; runs along two stages
xw_therm7 therm7 vss cparasitic c=5f ; runs along two stages
xw_therm7_b therm7_b vss cparasitic c=5f ; runs along two stages
xw_therm4 therm4 vss cparasitic c=5f ; runs along two stages
xw_therm4_b therm4_b vss cparasitic c=5f ; runs along two stages
xw_bit0 bit0 vss cparasitic c=5f ; runs along two stages
xw_bit0_b bit0_b vss cparasitic c=5f ; runs along two stages
xw_bit1 bit1 vss cparasitic c=5f ; runs along two stages
xw_bit1_b bit1_b vss cparasitic c=5f ; runs along two stages
xw_bit2 bit2 vss cparasitic c=5f ; runs along two stages
xw_bit2_b bit2_b vss cparasitic c=5f ; runs along two stages

* loaded stages
* Each load is a gate on the stage node whose channel side is driven by a select line, so no
* node floats between edges. A selected line holds the nmos channel side at vss and the pmos
* side at vdd. Deselected, the levels swap and neither gate can invert. Every line loads one odd
* and one even stage, so the rise and fall delay it adds cancel. The thermometer lines fill from
* both ends toward the middle, and the binary bits sit on the end stages.

* stage 1
xps1 stage1 input vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns1 stage1 input vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn1_bit0 bit0_b stage1 bit0_b vss sg13_lv_nmos w=1u l=0.38u m=1 ; one unit, an eighth of a step
xcp1_bit0 bit0 stage1 bit0 vdd sg13_lv_pmos w=1u l=0.38u m=1 ; one unit, an eighth of a step
xcn1_bit1 bit1_b stage1 bit1_b vss sg13_lv_nmos w=1u l=0.38u m=2 ; two units, a quarter step
xcp1_bit1 bit1 stage1 bit1 vdd sg13_lv_pmos w=1u l=0.38u m=2 ; two units, a quarter step
xcn1_bit2 bit2_b stage1 bit2_b vss sg13_lv_nmos w=1u l=0.38u m=4 ; four units, half a step
xcp1_bit2 bit2 stage1 bit2 vdd sg13_lv_pmos w=1u l=0.38u m=4 ; four units, half a step
xw1 stage1 vss cparasitic c=2f ; stage to stage wire

* stage 2
xps2 stage2 stage1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns2 stage2 stage1 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn2_therm1 therm1_b stage2 therm1_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp2_therm1 therm1 stage2 therm1 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw2 stage2 vss cparasitic c=2f ; stage to stage wire

* stage 3
xps3 stage3 stage2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns3 stage3 stage2 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn3_therm2 therm2_b stage3 therm2_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp3_therm2 therm2 stage3 therm2 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw3 stage3 vss cparasitic c=2f ; stage to stage wire

* stage 4
xps4 stage4 stage3 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns4 stage4 stage3 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn4_therm3 therm3_b stage4 therm3_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp4_therm3 therm3 stage4 therm3 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw4 stage4 vss cparasitic c=2f ; stage to stage wire

* stage 5
xps5 stage5 stage4 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns5 stage5 stage4 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn5_therm4 therm4_b stage5 therm4_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp5_therm4 therm4 stage5 therm4 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw5 stage5 vss cparasitic c=2f ; stage to stage wire

* stage 6
xps6 stage6 stage5 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns6 stage6 stage5 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn6_therm5 therm5_b stage6 therm5_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp6_therm5 therm5 stage6 therm5 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw6 stage6 vss cparasitic c=2f ; stage to stage wire

* stage 7
xps7 stage7 stage6 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns7 stage7 stage6 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn7_therm6 therm6_b stage7 therm6_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp7_therm6 therm6 stage7 therm6 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw7 stage7 vss cparasitic c=2f ; stage to stage wire

* stage 8
xps8 stage8 stage7 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns8 stage8 stage7 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn8_therm7 therm7_b stage8 therm7_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp8_therm7 therm7 stage8 therm7 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw8 stage8 vss cparasitic c=2f ; stage to stage wire

* stage 9
xps9 stage9 stage8 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns9 stage9 stage8 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn9_therm7 therm7_b stage9 therm7_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp9_therm7 therm7 stage9 therm7 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw9 stage9 vss cparasitic c=2f ; stage to stage wire

* stage 10
xps10 stage10 stage9 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns10 stage10 stage9 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn10_therm6 therm6_b stage10 therm6_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp10_therm6 therm6 stage10 therm6 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw10 stage10 vss cparasitic c=2f ; stage to stage wire

* stage 11
xps11 stage11 stage10 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns11 stage11 stage10 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn11_therm5 therm5_b stage11 therm5_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp11_therm5 therm5 stage11 therm5 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw11 stage11 vss cparasitic c=2f ; stage to stage wire

* stage 12
xps12 stage12 stage11 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns12 stage12 stage11 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn12_therm4 therm4_b stage12 therm4_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp12_therm4 therm4 stage12 therm4 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw12 stage12 vss cparasitic c=2f ; stage to stage wire

* stage 13
xps13 stage13 stage12 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns13 stage13 stage12 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn13_therm3 therm3_b stage13 therm3_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp13_therm3 therm3 stage13 therm3 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw13 stage13 vss cparasitic c=2f ; stage to stage wire

* stage 14
xps14 stage14 stage13 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns14 stage14 stage13 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn14_therm2 therm2_b stage14 therm2_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp14_therm2 therm2 stage14 therm2 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw14 stage14 vss cparasitic c=2f ; stage to stage wire

* stage 15
xps15 stage15 stage14 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns15 stage15 stage14 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn15_therm1 therm1_b stage15 therm1_b vss sg13_lv_nmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xcp15_therm1 therm1 stage15 therm1 vdd sg13_lv_pmos w=1u l=0.38u m=8 ; eight units, half a thermometer step
xw15 stage15 vss cparasitic c=2f ; stage to stage wire

* stage 16
xps16 stage16 stage15 vdd vdd sg13_lv_pmos w=4u l=0.13u ; keeps the loaded edge well inside half a period at slow
xns16 stage16 stage15 vss vss sg13_lv_nmos w=2u l=0.13u ; keeps the loaded edge well inside half a period at slow
xcn16_bit0 bit0_b stage16 bit0_b vss sg13_lv_nmos w=1u l=0.38u m=1 ; one unit, an eighth of a step
xcp16_bit0 bit0 stage16 bit0 vdd sg13_lv_pmos w=1u l=0.38u m=1 ; one unit, an eighth of a step
xcn16_bit1 bit1_b stage16 bit1_b vss sg13_lv_nmos w=1u l=0.38u m=2 ; two units, a quarter step
xcp16_bit1 bit1 stage16 bit1 vdd sg13_lv_pmos w=1u l=0.38u m=2 ; two units, a quarter step
xcn16_bit2 bit2_b stage16 bit2_b vss sg13_lv_nmos w=1u l=0.38u m=4 ; four units, half a step
xcp16_bit2 bit2 stage16 bit2 vdd sg13_lv_pmos w=1u l=0.38u m=4 ; four units, half a step
xw16 stage16 vss cparasitic c=2f ; stage to stage wire

* output buffer
xpo1 sharp stage16 vdd vdd sg13_lv_pmos w=2u l=0.13u ; squares the slow edge of the last stage
xno1 sharp stage16 vss vss sg13_lv_nmos w=1u l=0.13u ; squares the slow edge of the last stage
xpo2 output sharp vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives both input stages of the clock buffer
xno2 output sharp vss vss sg13_lv_nmos w=3u l=0.13u ; drives both input stages of the clock buffer
xwo output vss cparasitic c=5f ; route to the clock buffer
.ends delay_line
