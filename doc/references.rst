References
==========

OPTAL draws on three documents, cited in the project by title and section.
They are kept unchanged as text extractions, so their figures are missing and
some tables lost their layout. The thesis is in Portuguese and is cited by the
English translation of its title.

.. list-table::
   :header-rows: 1
   :widths: 24 20 7 9 40

   * - title
     - authors
     - year
     - language
     - what OPTAL takes from it
   * - Circuit Design for Testing Standard Cell Libraries
     - R\. P. Ribas, V. Callegaro, M. Lubaszewski, A. Ivanov, A. I. Reis
     - not stated
     - English
     - Section 3 (combinational cells) gives the self-checking block that the
       proof block reproduces: cells under test in parallel on a shared input
       word, a second stage that recovers the input, and blocks chained so
       that Out of one is In of the next.
   * - Implementation and Validation of Tests of an Integrated Circuit to
       Validate a Cell Library (graduation thesis, UFRGS)
     - L\. S. Puricelli
     - 2014
     - Portuguese
     - Section 3.2.1 (combinational blocks) describes the same two-stage block
       with Out equal to In, which we read beside the paper, and section 5.1.1
       steps the input word by more than one so that the cells see many
       different transitions, the aim of the chain's fixed transition
       sequence as well.
   * - Using New Conformal Custom Features with Encounter Test to Generate
       Structurally Accurate Test Views for DFT
     - C\. D. Renfrew, L. Basto, S.-F. Peng
     - not stated
     - English
     - Section 3 shows that a gate model can be functionally equivalent to a
       cell yet miss faults inside it, and OPTAL follows this by planting its
       faults in the transistor layout and catching them with LVS and the
       chain simulation of extracted cells rather than with the Verilog
       model.
