source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project_dir benches quant_misses.tcl]

proc misses_of {name} {
    misses::report [case_file [file join quant_misses $name]]
}

# At tt samples 1 and 3 missed (seeds 11 and 13), at fast_cold sample 2
# (seed 22).
test quant-misses-tt-first {two misses at tt and one at fast_cold, tt first} -body {
    misses_of tt_first.json
} -result "tt: 2 of 3 samples missed
  sample 1 seed 11
  sample 3 seed 13
fast_cold: 1 of 3 samples missed
  sample 2 seed 22"

test quant-misses-fast-cold-first {the same misses with fast_cold first} -body {
    misses_of fast_cold_first.json
} -result "fast_cold: 1 of 3 samples missed
  sample 2 seed 22
tt: 2 of 3 samples missed
  sample 1 seed 11
  sample 3 seed 13"

test quant-misses-script {the script prints the misses and exits 0} -body {
    run_program tclsh [file join $::project_dir benches quant_misses.tcl] \
        [case_file quant_misses/tt_first.json]
} -result "0 {tt: 2 of 3 samples missed
  sample 1 seed 11
  sample 3 seed 13
fast_cold: 1 of 3 samples missed
  sample 2 seed 22}"

# FAILURES
test quant-misses-no-spec {a report without the spec section fails} -body {
    message_of {misses_of no_spec.json}
} -match glob -result {*no_spec.json has no spec section, so no Monte Carlo was run}

test quant-misses-no-samples {a report whose quantizer_mc row ran no samples fails} -body {
    message_of {misses_of no_samples.json}
} -match glob -result {*no_samples.json: the spec section has no quantizer_mc result with its samples}

test quant-misses-no-corners {a report whose spec section names no corners fails} -body {
    message_of {misses_of no_corners.json}
} -match glob -result {*no_corners.json: the spec section names no corners}

test quant-misses-item-without-text {a spec item without its text fails} -body {
    message_of {misses_of no_text.json}
} -match glob -result {*no_text.json: a spec item has no name or text}

test quant-misses-garbled {a garbled report fails} -body {
    message_of {misses_of garbled.json}
} -match glob -result {*garbled.json is not a signoff report: *}

test quant-misses-missing {a report that is not there fails} -body {
    message_of {misses_of gone.json}
} -match glob -result {*gone.json cannot be read}

test quant-misses-run-folder {a sample without its run folder fails} -body {
    message_of {misses_of one_more.json}
} -match glob -result {sample 4 at tt has no run folder *tt_sample_4}

test quant-misses-void {a sample that printed no resolved figure fails} -body {
    message_of {misses_of void.json}
} -match glob -result {*slow_hot_sample_1/run.log has no single resolved figure}

# Each case below has a folder of its own, because the script reads the run
# folders beside the report.
test quant-misses-no-seed {a sample whose deck has no seed line fails} -body {
    message_of {misses_of no_seed/report.json}
} -match glob -result {*no_seed/spec/quant/tt_sample_1/run.sp sets no seed}

test quant-misses-not-binary {a sample that printed resolved = 0.5 fails} -body {
    message_of {misses_of resolved_half/report.json}
} -match glob -result {*resolved_half/spec/quant/tt_sample_1/run.log: resolved = 0.5 is neither 0 nor 1}

test quant-misses-script-fails {the script exits 1 with its message on a garbled report} -body {
    lassign [run_program tclsh [file join $::project_dir benches quant_misses.tcl] \
        [case_file quant_misses/garbled.json]] code output
    list $code [string match "error: *garbled.json is not a signoff report: *" $output]
} -result {1 1}
