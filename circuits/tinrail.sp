* tinrail top level
.include sw_array.sp
.include window_cmp.sp
.include ref_ladder.sp
.include por.sp

.subckt tinrail VIN VDIG VSS VOUT VREF CLK BURST_EN LOCK

* reference, reset and window
XLADDER VREF VIN VSS RST_N VREF_H VREF_L VPOR ref_ladder
XPOR VIN VDIG VSS VPOR RST_N por
XCMP VIN VSS CLK VOUT VREF_H VREF_L RST_N HI LO window_cmp

* switch array
XARRAY VIN VOUT VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17
+ SW18 SW19 SW20 SW21 SW22 SW23 SW24 SW25 SW26 SW27 SW28 SW29 SW30 SW31 SW32 SW33 SW34 SW35 SW36
+ SW37 SW38 SW39 SW40 SW41 SW42 SW43 SW44 SW45 SW46 SW47 SW48 SW49 SW50 SW51 SW52 SW53 SW54 SW55
+ SW56 SW57 SW58 SW59 SW60 SW61 SW62 SW63 SW64 SW65 SW66 SW67 SW68 SW69 SW70 SW71 SW72 SW73 SW74
+ SW75 SW76 SW77 SW78 SW79 SW80 SW81 SW82 SW83 SW84 SW85 SW86 SW87 SW88 SW89 SW90 SW91 SW92 SW93
+ SW94 SW95 SW96 SW97 SW98 SW99 SW100 SW101 SW102 SW103 SW104 SW105 SW106 SW107 SW108 SW109 SW110
+ SW111 SW112 SW113 SW114 SW115 SW116 SW117 SW118 SW119 SW120 SW121 SW122 SW123 SW124 SW125 SW126
+ SW127 sw_array

* controller inputs
AIN_VDIG [CLK BURST_EN] [d_clk d_burst_en] bridge_in_vdig
AIN_VIN [RST_N HI LO] [d_rst_n d_hi d_lo] bridge_in_vin
.model bridge_in_vdig adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p
.model bridge_in_vin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* controller, synthesisable SystemVerilog through Verilator
ACTRL [d_burst_en d_lo d_hi d_rst_n d_clk] [d_lock d_sw127 d_sw126 d_sw125 d_sw124 d_sw123 d_sw122
+ d_sw121 d_sw120 d_sw119 d_sw118 d_sw117 d_sw116 d_sw115 d_sw114 d_sw113 d_sw112 d_sw111 d_sw110
+ d_sw109 d_sw108 d_sw107 d_sw106 d_sw105 d_sw104 d_sw103 d_sw102 d_sw101 d_sw100 d_sw99 d_sw98
+ d_sw97 d_sw96 d_sw95 d_sw94 d_sw93 d_sw92 d_sw91 d_sw90 d_sw89 d_sw88 d_sw87 d_sw86 d_sw85 d_sw84
+ d_sw83 d_sw82 d_sw81 d_sw80 d_sw79 d_sw78 d_sw77 d_sw76 d_sw75 d_sw74 d_sw73 d_sw72 d_sw71 d_sw70
+ d_sw69 d_sw68 d_sw67 d_sw66 d_sw65 d_sw64 d_sw63 d_sw62 d_sw61 d_sw60 d_sw59 d_sw58 d_sw57 d_sw56
+ d_sw55 d_sw54 d_sw53 d_sw52 d_sw51 d_sw50 d_sw49 d_sw48 d_sw47 d_sw46 d_sw45 d_sw44 d_sw43 d_sw42
+ d_sw41 d_sw40 d_sw39 d_sw38 d_sw37 d_sw36 d_sw35 d_sw34 d_sw33 d_sw32 d_sw31 d_sw30 d_sw29 d_sw28
+ d_sw27 d_sw26 d_sw25 d_sw24 d_sw23 d_sw22 d_sw21 d_sw20 d_sw19 d_sw18 d_sw17 d_sw16 d_sw15 d_sw14
+ d_sw13 d_sw12 d_sw11 d_sw10 d_sw9 d_sw8 d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0 d_pad]
+ ctrl
.model ctrl d_cosim simulation="$ROOT/build/rtl/tinrail_cosim.so"

* controller outputs at VDIG levels
AOUT [d_lock d_sw127 d_sw126 d_sw125 d_sw124 d_sw123 d_sw122 d_sw121 d_sw120 d_sw119 d_sw118 d_sw117
+ d_sw116 d_sw115 d_sw114 d_sw113 d_sw112 d_sw111 d_sw110 d_sw109 d_sw108 d_sw107 d_sw106 d_sw105
+ d_sw104 d_sw103 d_sw102 d_sw101 d_sw100 d_sw99 d_sw98 d_sw97 d_sw96 d_sw95 d_sw94 d_sw93 d_sw92
+ d_sw91 d_sw90 d_sw89 d_sw88 d_sw87 d_sw86 d_sw85 d_sw84 d_sw83 d_sw82 d_sw81 d_sw80 d_sw79 d_sw78
+ d_sw77 d_sw76 d_sw75 d_sw74 d_sw73 d_sw72 d_sw71 d_sw70 d_sw69 d_sw68 d_sw67 d_sw66 d_sw65 d_sw64
+ d_sw63 d_sw62 d_sw61 d_sw60 d_sw59 d_sw58 d_sw57 d_sw56 d_sw55 d_sw54 d_sw53 d_sw52 d_sw51 d_sw50
+ d_sw49 d_sw48 d_sw47 d_sw46 d_sw45 d_sw44 d_sw43 d_sw42 d_sw41 d_sw40 d_sw39 d_sw38 d_sw37 d_sw36
+ d_sw35 d_sw34 d_sw33 d_sw32 d_sw31 d_sw30 d_sw29 d_sw28 d_sw27 d_sw26 d_sw25 d_sw24 d_sw23 d_sw22
+ d_sw21 d_sw20 d_sw19 d_sw18 d_sw17 d_sw16 d_sw15 d_sw14 d_sw13 d_sw12 d_sw11 d_sw10 d_sw9 d_sw8
+ d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0 ] [LOCK d_out127 d_out126 d_out125 d_out124
+ d_out123 d_out122 d_out121 d_out120 d_out119 d_out118 d_out117 d_out116 d_out115 d_out114 d_out113
+ d_out112 d_out111 d_out110 d_out109 d_out108 d_out107 d_out106 d_out105 d_out104 d_out103 d_out102
+ d_out101 d_out100 d_out99 d_out98 d_out97 d_out96 d_out95 d_out94 d_out93 d_out92 d_out91 d_out90
+ d_out89 d_out88 d_out87 d_out86 d_out85 d_out84 d_out83 d_out82 d_out81 d_out80 d_out79 d_out78
+ d_out77 d_out76 d_out75 d_out74 d_out73 d_out72 d_out71 d_out70 d_out69 d_out68 d_out67 d_out66
+ d_out65 d_out64 d_out63 d_out62 d_out61 d_out60 d_out59 d_out58 d_out57 d_out56 d_out55 d_out54
+ d_out53 d_out52 d_out51 d_out50 d_out49 d_out48 d_out47 d_out46 d_out45 d_out44 d_out43 d_out42
+ d_out41 d_out40 d_out39 d_out38 d_out37 d_out36 d_out35 d_out34 d_out33 d_out32 d_out31 d_out30
+ d_out29 d_out28 d_out27 d_out26 d_out25 d_out24 d_out23 d_out22 d_out21 d_out20 d_out19 d_out18
+ d_out17 d_out16 d_out15 d_out14 d_out13 d_out12 d_out11 d_out10 d_out9 d_out8 d_out7 d_out6 d_out5
+ d_out4 d_out3 d_out2 d_out1 d_out0 ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdig} t_rise=100p t_fall=100p

* output drive of a small logic buffer and 20 fF of wire on each control line
RSW0 d_out0 SW0 1k
CSW0 SW0 VSS 20f
RSW1 d_out1 SW1 1k
CSW1 SW1 VSS 20f
RSW2 d_out2 SW2 1k
CSW2 SW2 VSS 20f
RSW3 d_out3 SW3 1k
CSW3 SW3 VSS 20f
RSW4 d_out4 SW4 1k
CSW4 SW4 VSS 20f
RSW5 d_out5 SW5 1k
CSW5 SW5 VSS 20f
RSW6 d_out6 SW6 1k
CSW6 SW6 VSS 20f
RSW7 d_out7 SW7 1k
CSW7 SW7 VSS 20f
RSW8 d_out8 SW8 1k
CSW8 SW8 VSS 20f
RSW9 d_out9 SW9 1k
CSW9 SW9 VSS 20f
RSW10 d_out10 SW10 1k
CSW10 SW10 VSS 20f
RSW11 d_out11 SW11 1k
CSW11 SW11 VSS 20f
RSW12 d_out12 SW12 1k
CSW12 SW12 VSS 20f
RSW13 d_out13 SW13 1k
CSW13 SW13 VSS 20f
RSW14 d_out14 SW14 1k
CSW14 SW14 VSS 20f
RSW15 d_out15 SW15 1k
CSW15 SW15 VSS 20f
RSW16 d_out16 SW16 1k
CSW16 SW16 VSS 20f
RSW17 d_out17 SW17 1k
CSW17 SW17 VSS 20f
RSW18 d_out18 SW18 1k
CSW18 SW18 VSS 20f
RSW19 d_out19 SW19 1k
CSW19 SW19 VSS 20f
RSW20 d_out20 SW20 1k
CSW20 SW20 VSS 20f
RSW21 d_out21 SW21 1k
CSW21 SW21 VSS 20f
RSW22 d_out22 SW22 1k
CSW22 SW22 VSS 20f
RSW23 d_out23 SW23 1k
CSW23 SW23 VSS 20f
RSW24 d_out24 SW24 1k
CSW24 SW24 VSS 20f
RSW25 d_out25 SW25 1k
CSW25 SW25 VSS 20f
RSW26 d_out26 SW26 1k
CSW26 SW26 VSS 20f
RSW27 d_out27 SW27 1k
CSW27 SW27 VSS 20f
RSW28 d_out28 SW28 1k
CSW28 SW28 VSS 20f
RSW29 d_out29 SW29 1k
CSW29 SW29 VSS 20f
RSW30 d_out30 SW30 1k
CSW30 SW30 VSS 20f
RSW31 d_out31 SW31 1k
CSW31 SW31 VSS 20f
RSW32 d_out32 SW32 1k
CSW32 SW32 VSS 20f
RSW33 d_out33 SW33 1k
CSW33 SW33 VSS 20f
RSW34 d_out34 SW34 1k
CSW34 SW34 VSS 20f
RSW35 d_out35 SW35 1k
CSW35 SW35 VSS 20f
RSW36 d_out36 SW36 1k
CSW36 SW36 VSS 20f
RSW37 d_out37 SW37 1k
CSW37 SW37 VSS 20f
RSW38 d_out38 SW38 1k
CSW38 SW38 VSS 20f
RSW39 d_out39 SW39 1k
CSW39 SW39 VSS 20f
RSW40 d_out40 SW40 1k
CSW40 SW40 VSS 20f
RSW41 d_out41 SW41 1k
CSW41 SW41 VSS 20f
RSW42 d_out42 SW42 1k
CSW42 SW42 VSS 20f
RSW43 d_out43 SW43 1k
CSW43 SW43 VSS 20f
RSW44 d_out44 SW44 1k
CSW44 SW44 VSS 20f
RSW45 d_out45 SW45 1k
CSW45 SW45 VSS 20f
RSW46 d_out46 SW46 1k
CSW46 SW46 VSS 20f
RSW47 d_out47 SW47 1k
CSW47 SW47 VSS 20f
RSW48 d_out48 SW48 1k
CSW48 SW48 VSS 20f
RSW49 d_out49 SW49 1k
CSW49 SW49 VSS 20f
RSW50 d_out50 SW50 1k
CSW50 SW50 VSS 20f
RSW51 d_out51 SW51 1k
CSW51 SW51 VSS 20f
RSW52 d_out52 SW52 1k
CSW52 SW52 VSS 20f
RSW53 d_out53 SW53 1k
CSW53 SW53 VSS 20f
RSW54 d_out54 SW54 1k
CSW54 SW54 VSS 20f
RSW55 d_out55 SW55 1k
CSW55 SW55 VSS 20f
RSW56 d_out56 SW56 1k
CSW56 SW56 VSS 20f
RSW57 d_out57 SW57 1k
CSW57 SW57 VSS 20f
RSW58 d_out58 SW58 1k
CSW58 SW58 VSS 20f
RSW59 d_out59 SW59 1k
CSW59 SW59 VSS 20f
RSW60 d_out60 SW60 1k
CSW60 SW60 VSS 20f
RSW61 d_out61 SW61 1k
CSW61 SW61 VSS 20f
RSW62 d_out62 SW62 1k
CSW62 SW62 VSS 20f
RSW63 d_out63 SW63 1k
CSW63 SW63 VSS 20f
RSW64 d_out64 SW64 1k
CSW64 SW64 VSS 20f
RSW65 d_out65 SW65 1k
CSW65 SW65 VSS 20f
RSW66 d_out66 SW66 1k
CSW66 SW66 VSS 20f
RSW67 d_out67 SW67 1k
CSW67 SW67 VSS 20f
RSW68 d_out68 SW68 1k
CSW68 SW68 VSS 20f
RSW69 d_out69 SW69 1k
CSW69 SW69 VSS 20f
RSW70 d_out70 SW70 1k
CSW70 SW70 VSS 20f
RSW71 d_out71 SW71 1k
CSW71 SW71 VSS 20f
RSW72 d_out72 SW72 1k
CSW72 SW72 VSS 20f
RSW73 d_out73 SW73 1k
CSW73 SW73 VSS 20f
RSW74 d_out74 SW74 1k
CSW74 SW74 VSS 20f
RSW75 d_out75 SW75 1k
CSW75 SW75 VSS 20f
RSW76 d_out76 SW76 1k
CSW76 SW76 VSS 20f
RSW77 d_out77 SW77 1k
CSW77 SW77 VSS 20f
RSW78 d_out78 SW78 1k
CSW78 SW78 VSS 20f
RSW79 d_out79 SW79 1k
CSW79 SW79 VSS 20f
RSW80 d_out80 SW80 1k
CSW80 SW80 VSS 20f
RSW81 d_out81 SW81 1k
CSW81 SW81 VSS 20f
RSW82 d_out82 SW82 1k
CSW82 SW82 VSS 20f
RSW83 d_out83 SW83 1k
CSW83 SW83 VSS 20f
RSW84 d_out84 SW84 1k
CSW84 SW84 VSS 20f
RSW85 d_out85 SW85 1k
CSW85 SW85 VSS 20f
RSW86 d_out86 SW86 1k
CSW86 SW86 VSS 20f
RSW87 d_out87 SW87 1k
CSW87 SW87 VSS 20f
RSW88 d_out88 SW88 1k
CSW88 SW88 VSS 20f
RSW89 d_out89 SW89 1k
CSW89 SW89 VSS 20f
RSW90 d_out90 SW90 1k
CSW90 SW90 VSS 20f
RSW91 d_out91 SW91 1k
CSW91 SW91 VSS 20f
RSW92 d_out92 SW92 1k
CSW92 SW92 VSS 20f
RSW93 d_out93 SW93 1k
CSW93 SW93 VSS 20f
RSW94 d_out94 SW94 1k
CSW94 SW94 VSS 20f
RSW95 d_out95 SW95 1k
CSW95 SW95 VSS 20f
RSW96 d_out96 SW96 1k
CSW96 SW96 VSS 20f
RSW97 d_out97 SW97 1k
CSW97 SW97 VSS 20f
RSW98 d_out98 SW98 1k
CSW98 SW98 VSS 20f
RSW99 d_out99 SW99 1k
CSW99 SW99 VSS 20f
RSW100 d_out100 SW100 1k
CSW100 SW100 VSS 20f
RSW101 d_out101 SW101 1k
CSW101 SW101 VSS 20f
RSW102 d_out102 SW102 1k
CSW102 SW102 VSS 20f
RSW103 d_out103 SW103 1k
CSW103 SW103 VSS 20f
RSW104 d_out104 SW104 1k
CSW104 SW104 VSS 20f
RSW105 d_out105 SW105 1k
CSW105 SW105 VSS 20f
RSW106 d_out106 SW106 1k
CSW106 SW106 VSS 20f
RSW107 d_out107 SW107 1k
CSW107 SW107 VSS 20f
RSW108 d_out108 SW108 1k
CSW108 SW108 VSS 20f
RSW109 d_out109 SW109 1k
CSW109 SW109 VSS 20f
RSW110 d_out110 SW110 1k
CSW110 SW110 VSS 20f
RSW111 d_out111 SW111 1k
CSW111 SW111 VSS 20f
RSW112 d_out112 SW112 1k
CSW112 SW112 VSS 20f
RSW113 d_out113 SW113 1k
CSW113 SW113 VSS 20f
RSW114 d_out114 SW114 1k
CSW114 SW114 VSS 20f
RSW115 d_out115 SW115 1k
CSW115 SW115 VSS 20f
RSW116 d_out116 SW116 1k
CSW116 SW116 VSS 20f
RSW117 d_out117 SW117 1k
CSW117 SW117 VSS 20f
RSW118 d_out118 SW118 1k
CSW118 SW118 VSS 20f
RSW119 d_out119 SW119 1k
CSW119 SW119 VSS 20f
RSW120 d_out120 SW120 1k
CSW120 SW120 VSS 20f
RSW121 d_out121 SW121 1k
CSW121 SW121 VSS 20f
RSW122 d_out122 SW122 1k
CSW122 SW122 VSS 20f
RSW123 d_out123 SW123 1k
CSW123 SW123 VSS 20f
RSW124 d_out124 SW124 1k
CSW124 SW124 VSS 20f
RSW125 d_out125 SW125 1k
CSW125 SW125 VSS 20f
RSW126 d_out126 SW126 1k
CSW126 SW126 VSS 20f
RSW127 d_out127 SW127 1k
CSW127 SW127 VSS 20f

.ends tinrail
