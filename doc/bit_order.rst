Bit order
=========

Every block and bench of the slice follows one bit order. Bit 0 of the 16-bit logic word is the first bit on the line, and the receive side hands it back as bit 0 of its word. The table follows one word through the data path.

.. list-table::
   :header-rows: 1

   * - stage
     - rule
   * - logic word
     - w[0] is sent first and w[15] last.
   * - ser16to8 (RTL)
     - The first byte is d = w[7:0] and the second d = w[15:8], each launched on a ck rising edge.
   * - ser2to1
     - The byte is captured on the ck falling edge after its launching edge. While ck is high, q2 = d0, q3 = d1, q0 = d2, q1 = d3. While ck is low, q2 = d4, q3 = d5, q0 = d6, q1 = d7.
   * - ser4to1
     - Window j sends qj. q0 and q1 are retimed on ph270, q2 and q3 on ph90. Bit di leaves in UI slot 10 + i after the launching ck edge, so the byte leaves as d0 to d7.
   * - ser4to1 (post)
     - Inputs q0 = ser2to1 q3, q1 = ser2to1 q0, q2 = main q1r, q3 = ser2to1 q2. Its output is the main stream one UI later.
   * - DQS
     - The same cells with byte 0x55, so DQS rises at the start of every even bit at the transmitter.
   * - slicers
     - The slicer on the delayed strobe's rising edge takes one bit, and the slicer on its falling edge takes the next.
   * - demux8
     - q0 is the earliest bit of the 8-bit word. Each demux8 shifts on one edge of its own clock and loads on the other.
   * - receive word
     - Bit 2k is q[k] of the rising-edge demux8 and bit 2k + 1 is q[k] of the falling-edge demux8. Where the word boundary falls is the bit slip, set by where div8 starts.
   * - prbs7
     - b[n] = b[n-6] xor b[n-7] (x^7 + x^6 + 1), word bit 0 first in time. The checker seeds from the first seven received bits of its first word and never reseeds.

``fundq/bitorder.py`` holds the transmit mapping (``bytes_for_stream``), and ``fundq/prbs.py`` the receive one (``sample_words``). The lane bench uses both.
