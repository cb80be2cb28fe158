* Sense row

.subckt sense_row INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP4 INN4 INP5 INN5 INP6 INN6 INP7 INN7
+ SAE TH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19
+ TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* Tiles, sign TRIM[5k+4] and magnitude TRIM[5k+3:5k] for amplifier k, TH shared
xamp0 INP0 INN0 SAE TH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q0 VDD VSS sense_amp
xamp1 INP1 INN1 SAE TH TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 Q1 VDD VSS sense_amp
xamp2 INP2 INN2 SAE TH TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 Q2 VDD VSS sense_amp
xamp3 INP3 INN3 SAE TH TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 Q3 VDD VSS sense_amp
xamp4 INP4 INN4 SAE TH TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 Q4 VDD VSS sense_amp
xamp5 INP5 INN5 SAE TH TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 Q5 VDD VSS sense_amp
xamp6 INP6 INN6 SAE TH TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 Q6 VDD VSS sense_amp
xamp7 INP7 INN7 SAE TH TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 Q7 VDD VSS sense_amp

.ends
