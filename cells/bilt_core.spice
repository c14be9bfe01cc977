.subckt bilt_core INP INN HP HN TRK TRKB BLK BLKB BGND PREB VDD VSS
XSP INP HP TRK TRKB BLK BLKB BGND VDD VSS bilt_bootsw
XSN INN HN TRK TRKB BLK BLKB BGND VDD VSS bilt_bootsw
XHOLD HP HN INP INN PREB VDD VSS bilt_hold
.ends bilt_core
