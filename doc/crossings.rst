.. ----------------------------------------------------------------------------
.. crossings.rst  Block benches at the corner crossings
.. ----------------------------------------------------------------------------

===========================
Kisora corner crossings
===========================

4 Results
=========

.. begin generated tables
.. end generated tables
