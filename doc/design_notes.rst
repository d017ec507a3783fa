.. ===========================================================================
.. design_notes.rst : design failures met, with cause and fix
.. ===========================================================================

=====================
mikip2 design notes
=====================

1 Failures and fixes
====================

Each failure met while building the chain is listed below with its cause and
its fix, in the order in which it was met.

