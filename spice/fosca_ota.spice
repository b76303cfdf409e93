* ota: amplifier and its cmfb network, two cells because the common-mode probe splits them

.subckt fosca_ota vdd vss inp inn outp outn cmfb vcm pre preb xfer xferb rst rstb vbn vbp vcasn vcasp vrep en enb
xamp vdd vss inp inn outp outn cmfb vbn vbp vcasn vcasp en enb fosca_ota_amp
xcmfb vdd vss outp outn cmfb vcm vrep pre preb xfer xferb rst rstb fosca_ota_cmfb
.ends fosca_ota
