* the self-biased loop counts as running when its reference current is within 25% of the 10 ua design
let running = abs(iref / 10e-6 - 1) le 0.25
