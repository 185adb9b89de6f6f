# Tests of meas/codes.tcl: reading the model's code records and picking the worst of a set of results, on the
# records in tests/cases/ written by tests/cases/make_model_cases.tcl.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas codes.tcl]
proc model_case {name} { file join $::here cases model_$name.dat }

test codes-1.1 {a record reads as its codes, comments and blank lines skipped} -body {
    ::breve::codes::read [model_case comments]
} -result {17 1023 0}

test codes-1.2 {the ideal sine record reads as 1024 codes within 0..1023} -body {
    set c [::breve::codes::read [model_case sine_ideal]]
    list [llength $c] [tcl::mathfunc::min {*}$c] [tcl::mathfunc::max {*}$c]
} -result {1024 0 1023}

test codes-1.3 {a missing record fails} -body {
    ::breve::codes::read [model_case none]
} -returnCodes error -match glob -result {no code record *model_none.dat}

test codes-1.4 {an empty record fails} -body {
    ::breve::codes::read [model_case empty]
} -returnCodes error -match glob -result {*model_empty.dat holds no codes}

test codes-1.5 {a record of comments alone fails} -body {
    ::breve::codes::read [model_case comments_only]
} -returnCodes error -match glob -result {*model_comments_only.dat holds no codes}

test codes-1.6 {a garbled word fails, naming file and line} -body {
    ::breve::codes::read [model_case garbled]
} -returnCodes error -match glob -result {*model_garbled.dat line 2: code '51x' is not an integer}

test codes-1.7 {a code above 2^N-1 fails} -body {
    ::breve::codes::read [model_case out_of_range]
} -returnCodes error -match glob -result {*model_out_of_range.dat line 3: code 1024 outside 0..1023}

test codes-1.8 {a negative code fails} -body {
    ::breve::codes::read [model_case negative]
} -returnCodes error -match glob -result {*model_negative.dat line 2: code -1 outside 0..1023}

test codes-1.9 {an index that skips fails} -body {
    ::breve::codes::read [model_case out_of_sequence]
} -returnCodes error -match glob -result {*model_out_of_sequence.dat line 3: index 3 out of sequence, 2 expected}

test codes-1.10 {an index that starts over fails} -body {
    ::breve::codes::read [model_case restart]
} -returnCodes error -match glob -result {*model_restart.dat line 3: index 0 out of sequence, 2 expected}

test codes-1.11 {a line of three words fails} -body {
    ::breve::codes::read [model_case three_words]
} -returnCodes error -match glob -result {*model_three_words.dat line 2: 3 words where 2 (index code) were expected}

test codes-1.12 {a hexadecimal code is no decimal integer and fails} -body {
    ::breve::codes::read [model_case hex]
} -returnCodes error -match glob -result {*model_hex.dat line 2: code '0x10' is not an integer}

test codes-1.13 {nbits sets the range: 1024 is read at 11 bits} -body {
    ::breve::codes::read [model_case out_of_range] 11
} -result {1022 1023 1024}

test codes-1.14 {a directory is no record and fails} -body {
    ::breve::codes::read [file join $here cases]
} -returnCodes error -match glob -result {no code record *}

test codes-2.1 {worst with min picks the lower of two unequal values, in either order} -body {
    list [::breve::codes::worst {58.1 61.3} min] [::breve::codes::worst {61.3 58.1} min] [::breve::codes::worst {61.3 58.1}]
} -result {58.1 58.1 58.1}

test codes-2.2 {worst with max picks the higher of two unequal values, in either order} -body {
    list [::breve::codes::worst {0 2} max] [::breve::codes::worst {2 0} max]
} -result {2 2}

test codes-2.3 {worst of an empty list fails} -body {
    ::breve::codes::worst {} max
} -returnCodes error -result {values is empty}

test codes-2.4 {worst over a word that is no number fails} -body {
    ::breve::codes::worst {58.1 sndr 61.3} min
} -returnCodes error -result {values: 'sndr' is not a number}

test codes-2.5 {worst over NaN fails} -body {
    ::breve::codes::worst {58.1 NaN} min
} -returnCodes error -result {values: 'NaN' is not a number}

test codes-2.6 {worst with a how other than min or max fails} -body {
    ::breve::codes::worst {1 2} mean
} -returnCodes error -match glob -result {*neither min nor max}

test codes-3.1 {diff_max is the largest difference either way, on swapped lists alike} -body {
    set a {10 20 30 40}
    set b {11 17 30 42}
    list [::breve::codes::diff_max $a $b] [::breve::codes::diff_max $b $a]
} -result {3 3}

test codes-3.2 {diff_max of equal lists is 0} -body {
    ::breve::codes::diff_max {5 6 7} {5 6 7}
} -result 0

test codes-3.3 {diff_max of lists of unequal length fails} -body {
    ::breve::codes::diff_max {5 6 7} {5 6}
} -returnCodes error -result {code lists of unequal length: 3 and 2}

test codes-3.4 {diff_max of empty lists fails} -body {
    ::breve::codes::diff_max {} {}
} -returnCodes error -result {first code list is empty}

test codes-3.5 {diff_max over a word that is no number fails} -body {
    ::breve::codes::diff_max {5 6} {5 x}
} -returnCodes error -result {second code list: 'x' is not a number}

# The model's samples (tb_model +samples): written here into the test's temporary folder.
proc samples_file {name text} { makeFile $text $name }

test codes-4.1 {samples are read in word order, comments skipped} -body {
    ::breve::codes::samples [samples_file s1.dat "# breve_model: n vs\n0 6.0e-01\n1 1.149e+00\n"] 2
} -result {6.0e-01 1.149e+00}

test codes-4.2 {a sample count other than the words fails} -body {
    ::breve::codes::samples [samples_file s2.dat "0 0.6\n1 0.7\n"] 3
} -returnCodes error -match glob -result {*holds 2 samples, 3 expected}

test codes-4.3 {a garbled sample line fails} -body {
    ::breve::codes::samples [samples_file s3.dat "0 0.6\n1 x\n"] 2
} -returnCodes error -match glob -result {*is not `index volts`}

test codes-4.4 {samples out of sequence fail} -body {
    ::breve::codes::samples [samples_file s4.dat "0 0.6\n2 0.7\n"] 2
} -returnCodes error -match glob -result {*index out of sequence}

test codes-4.5 {a missing sample record fails} -body {
    ::breve::codes::samples /nonexistent/samples.dat 2
} -returnCodes error -match glob -result {no sample record*}

cleanupTests
