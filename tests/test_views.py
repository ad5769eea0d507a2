import pytest

from meaqf import views

HEAD = 'row,where,value,unit,netlist\n'


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize('order', [(31.5, 38.7), (38.7, 31.5)])
def test_worst_of_a_corner_either_order(tmp_path, order):
    first, second = order
    text = HEAD + f'q,tt temp=0 vdd=1.32,{first},,schematic\nq,tt temp=70 vdd=1.08,{second},,schematic\n'
    values = views.read(write(tmp_path / 'a.csv', text))
    assert views.cell(values, ('q', 'tt'), min) == '31.5'
    assert views.cell(values, ('q', 'tt'), max) == '38.7'


def test_table_puts_schematic_before_extracted(tmp_path):
    schematic = views.read(write(tmp_path / 's.csv', HEAD + 'f0,ss_hot,455.2,kHz,schematic\n'))
    extracted = views.read(write(tmp_path / 'x.csv', HEAD + 'f0,ss_hot,457.9,kHz,extracted\n'))
    lines = views.table(schematic, extracted, [('f0', max)]).splitlines()
    assert lines[2] == '| f0 | - / - | - / - | 455.2 / 457.9 | - / - | - / - |'


def test_missing_file_fails(tmp_path):
    with pytest.raises(views.ViewError):
        views.read(tmp_path / 'none.csv')


@pytest.mark.parametrize('text', ['garbled\x00\x01', 'row,where\nq,tt\n', HEAD + 'q,tt,nan?,,schematic\n'])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(views.ViewError):
        views.read(write(tmp_path / 'bad.csv', text))


def test_bad_side_fails(tmp_path, capsys):
    path = write(tmp_path / 'a.csv', HEAD + 'q,tt,35,,schematic\n')
    assert views.main([str(path), str(path), 'q:worst']) == 1
    assert 'ROW:min' in capsys.readouterr().err
