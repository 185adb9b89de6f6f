# levels.tcl: the six staircase levels of breve-telemetry, as codes, each read at its code centre
# 6 -> 1019 is the full-scale upward step (R2), 513 sets the MSB (R1), odd and even codes (R5); every stuck or
# swapped DAC or output bit reads wrong on some level (tests/levels.test). bench/staircase.sp holds the same codes.
namespace eval ::breve {
    variable levels {6 1019 513 423 682 194}
}
