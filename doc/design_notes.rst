Design notes
============

Failures met while the first cut was built, each with its cause and the fix
that the circuit or bench now carries.

