from rxfe import blocks, chain, spice, trim

# WHOLE RECEIVER AT THE MIDDLE CODE, UNTRIMMED
# A command like trim and p1db, so that the run that they share with this bench is made once (rxfe/store.py):
# the trim's run wherever it selects the middle code, and the p1db's smallest level at the typical corner.
blocks_here = blocks.Blocks(*spice.command_environment())
receiver = blocks_here.run("chain.sp", "chain", code=trim.MIDDLE_CODE)
for name, value in chain.figures(receiver.text).items():
    print(f"{name} = {value:.6g}")
