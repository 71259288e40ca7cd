* Lines of Magic's RC netlist of the mixer (signoff extract signoff/gilbert.toml): the IF filter's nets and devices.
* gilbert, extracted by Magic
.subckt gilbert VCC VSS RFP RFN LOP LON IFP IFN
X21 net_n4_09_178_68 IFN__label5xt0 VSS__label11xt41 rppd l=3.58u w=4u b=0 postsim=1
X38 net_n8_27_178_68__a_n1654_35736t0 out_p VSS__label11xt41 rppd l=3.58u w=4u b=0
X56 net_n4_09_178_68__a_n818_35736t0 out_n VSS__label11xt41 rppd l=3.58u w=4u b=0
X87 IFN__label5xt1 VSS__label11xt108 cap_cmim l=7.07u w=7.07u
X104 IFP__label4xt1 VSS__label11xt110 cap_cmim l=7.07u w=7.07u
X108 net_n8_27_178_68 IFP__label4xt0 VSS__label11xt41 rppd l=3.58u w=4u b=0 postsim=1
Rw39 IFN__label5xn1 IFN__label5xt0 3.09633
Rw40 IFN IFN__label5xn1 0.9938
Rw41 IFN IFN__label5xt1 2.29622
Rw42 IFP__label4xn5 IFP__label4xt0 3.0956
Rw43 IFP IFP__label4xn5 0.90184
Rw44 IFP IFP__label4xt1 2.20333
Rw2065 net_n4_09_178_68__a_n818_35736n0 net_n4_09_178_68__a_n818_35736t0 2.76586
Rw2066 net_n4_09_178_68__a_n818_35736n0 net_n4_09_178_68__a_n818_35736n3 0.810785
Rw2067 net_n4_09_178_68__a_n818_35736n0 net_n4_09_178_68__a_n818_35736n11 2.32943
Rw2068 net_n4_09_178_68__a_n818_35736n0 net_n4_09_178_68__a_n818_35736n12 28.1736
Rw2069 net_n4_09_178_68__a_n818_35736n11 net_n4_09_178_68__a_n818_35736n3 0.023119
Rw2070 net_n4_09_178_68__a_n818_35736n11 net_n4_09_178_68__a_n818_35736n12 3181.74
Rw2071 net_n4_09_178_68__a_n818_35736n12 net_n4_09_178_68__a_n818_35736n3 0.786503
Rw2072 net_n4_09_178_68 net_n4_09_178_68__a_n818_35736n12 2.76586
Rw2073 net_n8_27_178_68__a_n1654_35736n0 net_n8_27_178_68__a_n1654_35736t0 2.58194
Rw2074 net_n8_27_178_68__a_n1654_35736n0 net_n8_27_178_68__a_n1654_35736n11 0.602016
Rw2075 net_n8_27_178_68__a_n1654_35736n11 net_n8_27_178_68__a_n1654_35736n13 0.4889
Rw2076 net_n8_27_178_68__a_n1654_35736n13 net_n8_27_178_68__a_n1654_35736n24 0.609803
Rw2077 net_n8_27_178_68 net_n8_27_178_68__a_n1654_35736n13 46.7773
Rw2078 net_n8_27_178_68 net_n8_27_178_68__a_n1654_35736n24 2.80714
Cw0 IFN__label5xn1 IFP__label4xn5 2.98e-18
Cw1 IFN__label5xn1 VSS 1.89991e-15
Cw12 IFN__label5xt1 IFP__label4xt1 8.94e-18
Cw13 IFN__label5xt1 VSS 5.69974e-15
Cw30 IFP__label4xn5 VSS 1.92626e-15
Cw38 IFP__label4xt1 VSS 5.77879e-15
Cw379 net_n4_09_178_68__a_n818_35736n0 net_n8_27_178_68__a_n1654_35736n0 4.4905e-16
Cw413 net_n8_27_178_68__a_n1654_35736n0 out_p 2.4185e-17
Rfloat25 net_n8_27_175_1 0 1e15
.ends gilbert
