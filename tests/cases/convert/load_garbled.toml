[corner.tt
beta = 0.5
