Inputs of tests/test_tables.py, written for it.

| file | what it is |
|---|---|
| no_sections.lib | a corner library without any `.LIB NAME` line; reading its corners must fail |
