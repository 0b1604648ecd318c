Design failures
===============

Each failure met while designing the column, with its cause and fix.
