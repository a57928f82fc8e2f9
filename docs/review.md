# Aarwake review table

The project's own table of the faults found in the plan ("Design review of the
architecture", R1 to R12) and in a second review of the plan (issue 4, cases C1 to C3), each
with the run that shows it and its status. A status names what was run; "open" means the
run has not shown the fix yet.

| id | finding (short) | run that shows it | status |
|---|---|---|---|
