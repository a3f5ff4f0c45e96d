Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix.

Netlisting
----------

- The leaf netlists came out with every device marked missing. The shell had ``PDK`` set
  to another kit, and ``PDK ?=`` in the Makefile did not override it, so xschem loaded the
  wrong symbol libraries. The Makefile now forces ``PDK`` to ihp-sg13g2.
