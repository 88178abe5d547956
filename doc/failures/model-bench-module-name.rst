Model bench script named after the model package
=================================================

The model bench was first written as benches/model.py. Every script in benches/ puts that folder ahead of the project's root on its module path, so ``from model import edges`` in blocksim.py, and ``from model import linear`` in the bench itself, found the script instead of the model package and stopped with an import error. The loop bench would have failed in the same way.

The script is benches/model_bench.py, and sign-off runs it as the ``model`` bench.
