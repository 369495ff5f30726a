* Error-feedback noise-shaping SAR ADC: analog core and top level

* ANALOG CORE
.subckt nsadc_core VDD VSS VREF VCM INP INN PHT SAMPLE DRIVE PH1 PH2 PH3 PH4 PH5 CMPCLK
+ POS10 POS9 POS8 POS7 POS6 POS5 POS4 POS3 POS2 POS1 POS0
+ NEG10 NEG9 NEG8 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 NEG0
+ BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 CMPP CMPN

* bottom-plate sampling: one gate line a side, top plates held on VCM by the top switch
xbsp VDD VSS INP SAMPLE GATEP bootstrap_switch
xbsn VDD VSS INN SAMPLE GATEN bootstrap_switch
xtop VDD VSS VCM TOPP TOPN PHT top_switch

* CDAC
* The input lands inverted on the top plates, so TOPP's array takes NEG as its DN controls
* and the comparator looks at TOPN against TOPP: a decision of 1 means INP above INN.
xdacp VDD VSS VREF INP GATEP DRIVE NEG10 NEG9 NEG8 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 NEG0
+ POS10 POS9 POS8 POS7 POS6 POS5 POS4 POS3 POS2 POS1 TOPP cdac
xdacn VDD VSS VREF INN GATEN DRIVE POS10 POS9 POS8 POS7 POS6 POS5 POS4 POS3 POS2 POS1 POS0
+ NEG10 NEG9 NEG8 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 TOPN cdac

* quantizer
xcmp VDD VSS TOPN TOPP CMPCLK CMPP CMPN comparator

* error feedback
xfida VDD VSS TOPP TOPN PH4 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 FIDAP FIDAN fida
xfir VDD VSS VCM TOPP TOPN PH1 PH2 PH3 PH4 PH5 FIDAP FIDAN fir_network

* bank lines from the decoder to the FIDA, wire-load estimate (Metal2 over about 50 um at 0.2 fF/um)
cwbank5 BANK5 VSS 10f
cwbank4 BANK4 VSS 10f
cwbank3 BANK3 VSS 10f
cwbank2 BANK2 VSS 10f
cwbank1 BANK1 VSS 10f
cwbank0 BANK0 VSS 10f

* top-plate routing between the blocks, wire-load estimate
* (TopMetal1 over about 400 um at 0.05 fF/um)
cwtopp TOPP VSS 20f
cwtopn TOPN VSS 20f

* decoupling; top plates on the supply, bottom plates on VSS
xdecvdd VDD VSS cap_cmim w=20u l=20u m=16
xdecvref VREF VSS cap_cmim w=20u l=20u m=8
xdecvcm VCM VSS cap_cmim w=20u l=20u m=4
.ends nsadc_core

* TOP LEVEL
.subckt nsadc VDD VSS VREF VCM INP INN CLK RST_N TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
xcore VDD VSS VREF VCM INP INN PHT SAMPLE DRIVE PH1 PH2 PH3 PH4 PH5 CMPCLK
+ POS10 POS9 POS8 POS7 POS6 POS5 POS4 POS3 POS2 POS1 POS0
+ NEG10 NEG9 NEG8 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 NEG0
+ BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 CMPP CMPN nsadc_core

* Reservoir trim: a static decoder of kit cells beside the FIDA. It sits outside the core,
* whose benches drive the bank word of each code through kit buffers, because its 22 cells
* would slow every core simulation by about a seventh while never switching.
xtrim VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 trim_decoder
xctl VDD VSS CLK RST_N CMPP CMPN PHT SAMPLE DRIVE PH1 PH2 PH3 PH4 PH5 CMPCLK
+ POS10 POS9 POS8 POS7 POS6 POS5 POS4 POS3 POS2 POS1 POS0
+ NEG10 NEG9 NEG8 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 NEG0
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID sar_controller

* control routing from the controller to the analog blocks, wire-load estimates
cwpht PHT VSS 10f
cwsample SAMPLE VSS 10f
cwdrive DRIVE VSS 10f
cwcmpclk CMPCLK VSS 10f
cwcmpp CMPP VSS 5f
cwcmpn CMPN VSS 5f
.ends nsadc
