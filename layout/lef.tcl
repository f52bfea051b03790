# the macro's abstract: pins from the pin-layer labels of the top cell, every other shape hidden under
# obstructions
gds read build/layout/boophase.gds
load boophase
lef write build/layout/boophase.lef -hide
quit -noprompt
