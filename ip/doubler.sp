* Drylight-Doubler top level
.include controller.sp

.subckt doubler VIN VDD VREF EN VSS
.include doubler_body.sp
.ends doubler
