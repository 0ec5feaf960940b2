* The charges of the detector train and of the test-pulse train, in fC.
let qfc = vector(9)
let qfc[0] = 3
let qfc[1] = 6
let qfc[2] = 10
let qfc[3] = 20
let qfc[4] = 30
let qfc[5] = 45
let qfc[6] = 60
let qfc[7] = 90
let qfc[8] = 120
let npulse = 9
