* VGA top level

* vga_open brings the OTA's probe points out for the loop and ota_k
* testbenches; vga joins them and is the product.
.subckt vga_open RFIN RFOUT VCTRL IBIAS VDD VSS INPN INNN CMSN INPC INNC CMSC OTAP OTAN OTAPC OTANC
xbalun RFIN BALP BALN ICG ICS VDD VSS balun
xota BALP BALN OTAP OTAN ITAIL ITF ICAS ICM VDD VSS INPN INNN CMSN INPC INNC CMSC OTAPC OTANC ota_open
xcomb OTAP OTAN RFOUT ICMB VDD VSS combiner
xbias IBIAS VCTRL ITAIL ITF ICAS ICM ICG ICS ICMB VDD VSS bias

* estimated wire loads between blocks. The balun, the network and the
* combiner abut the OTA core, so the balun outputs and the OTA outputs
* run under 140 and 70 um of 2 um Metal5 (0.07 fF/um)
xwbalp BALP VSS cparasitic C=10f
xwbaln BALN VSS cparasitic C=10f
xwotap OTAP VSS cparasitic C=5f
xwotan OTAN VSS cparasitic C=5f
xwitail ITAIL VSS cparasitic C=30f
xwicas ICAS VSS cparasitic C=30f
xwitf ITF VSS cparasitic C=30f
xwicm ICM VSS cparasitic C=30f
xwicg ICG VSS cparasitic C=30f
xwics ICS VSS cparasitic C=30f
xwicmb ICMB VSS cparasitic C=30f
xwvctrl VCTRL VSS cparasitic C=20f
.ends

.subckt vga RFIN RFOUT VCTRL IBIAS VDD VSS
xopen RFIN RFOUT VCTRL IBIAS VDD VSS INP INN CMS INP INN CMS OTAP OTAN OTAP OTAN vga_open
.ends
