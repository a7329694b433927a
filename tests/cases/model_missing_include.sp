Deck case whose include does not exist
.include benches/no_such_file.inc
.end
