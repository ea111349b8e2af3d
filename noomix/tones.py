# bench tones: rf and lo of every whole-macro deck, and the frequencies they mix to
RF_HZ = 5.81e9
LO_HZ = 5.79e9
IF_HZ = RF_HZ - LO_HZ
IMAGE_HZ = 2 * LO_HZ - RF_HZ
