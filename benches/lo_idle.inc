* LO DRIVERS IDLE AT THEIR MEAN
VLO0 lo0_emf 0 0.3
VLO90 lo90_emf 0 0.3
VLO180 lo180_emf 0 0.3
VLO270 lo270_emf 0 0.3
RLO0 lo0_emf lo0 50
RLO90 lo90_emf lo90 50
RLO180 lo180_emf lo180 50
RLO270 lo270_emf lo270 50
