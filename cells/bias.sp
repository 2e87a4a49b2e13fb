* bias: IBIAS distribution, one 10 uA sink for each consumer
.subckt bias IBIAS IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS
* The bench sources 10 uA into IBIAS. Each output sinks a copy from its block's own PMOS diode,
* so no bias voltage travels between blocks.

* input diode
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; gm/ID ~ 10, L=2u for matching and rout

* one copy a consumer
XM1 IB1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; OTA 1
XM2 IB2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; OTA 2
XM3 IB3 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; OTA 3
XM4 IB4 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; OTA 4
XM5 IB5 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; error amplifier
XM6 IB6 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; comparator
XM7 IB7 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; mirror cascode bias
.ends bias
