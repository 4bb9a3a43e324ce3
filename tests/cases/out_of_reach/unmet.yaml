# Exact for spec.yaml, root/ and records/ beside it: both rows miss and are shown out of reach,
# their best attempts (the greatest gain, the least noise) still missing the limits.
unmet:
  - name: gain_db
    why: the gain misses 40 dB at tt (records/amp/signoff.json)
    out_of_reach:
      analysis: synthetic, the argument why the gain cannot reach 40 dB
      attempts:
        - {run: 0000001 long, what: the first stage cascoded, figure: 33.0}
        - {run: 0000002 long, what: the second stage's length doubled, figure: 35.0}
        - {run: 0000003 long, what: both, figure: 31.0}
  - name: noise_nv
    why: the noise misses 20 nV/rtHz at tt (records/amp/signoff.json)
    out_of_reach:
      analysis: synthetic, the argument why the noise cannot reach 20 nV/rtHz
      attempts:
        - {run: 0000001 long, what: the pair twice as wide, figure: 27.0}
        - {run: 0000002 long, what: the pair four times as wide, figure: 25.0}
        - {run: 0000003 long, what: the mirror degenerated, figure: 29.0}
not_built: []
faults_not_caught: []
