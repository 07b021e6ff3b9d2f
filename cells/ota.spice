* OTA with its feedback network

* ota_open brings out both sides of the loop-gain probe points (INP, INN,
* CMS) and of the core outputs; ota joins them.
.subckt ota_open BP BN OUTP OUTN TAIL TAILF ICAS ICM VDD VSS INPN INNN CMSN INPC INNC CMSC OUTPC OUTNC
xnet BP BN INPN INNN OUTP OUTN XP XN CGP CGN CMSN VINCM VCAS VSS ota_net
xcore INPC INNC OUTPC OUTNC XP XN CGP CGN CMSC VINCM VCAS TAIL TAILF ICAS ICM VDD VSS ota_core

* wire loads between the drawn core's port edges and the network; the
* X nodes and cascode gates run inside the core, whose extracted netlist
* carries their wiring. The network abuts the core's input and output
* edges, so each of these runs is under 70 um of 2 um Metal5 (0.07 fF/um)
xwoutp OUTP VSS cparasitic C=5f
xwoutn OUTN VSS cparasitic C=5f
xwinp INPC VSS cparasitic C=5f
xwinn INNC VSS cparasitic C=5f
xwcms CMSC VSS cparasitic C=5f
.ends

.subckt ota BP BN OUTP OUTN TAIL TAILF ICAS ICM VDD VSS
xopen BP BN OUTP OUTN TAIL TAILF ICAS ICM VDD VSS INP INN CMS INP INN CMS OUTP OUTN ota_open
.ends
