%require "3.8"
%define api.prefix {liberty_}
%define api.pure full
%define api.value.type {idelcalc::liberty::detail::Token}
%define parse.error custom
%locations
%param {yyscan_t scanner}
%parse-param {idelcalc::liberty::detail::ParseState& state}

%code requires {
#include <string>
#include <vector>

#include "liberty/model.h"

#ifndef YY_TYPEDEF_YY_SCANNER_T
#define YY_TYPEDEF_YY_SCANNER_T
typedef void* yyscan_t;
#endif

namespace idelcalc::liberty::detail {

// text points into the scan buffer, which outlives the parse
struct Token {
  const char* text;
  int length;
  bool spaced;
};

struct ParseState {
  const std::string& file;
  int line = 1;
  int last_line = 1;
  int comment_line = 0;
  int comment_return = 0;
  bool spaced = false;
  Token last{};

  Group root;
  std::vector<Group*> open;
  int root_closed_line = 0;

  std::string head_type;
  int head_line = 0;
  std::vector<Value> arguments;
  Value value;

  int error_line = 0;
  std::string error_message;

  explicit ParseState(const std::string& file_name) : file(file_name) {}

  Location at(int at_line) const { return Location{file, at_line}; }
  void fail(int at_line, std::string message);
  void begin_head(const Token& type, int at_line);
  void add_word(const Token& word);
  void open_group();
  void close_group(int at_line);
  void add_complex();
  void add_simple(const Token& name, int at_line);
};

// buffer holds the text followed by two NULs, and is scanned in place
Group parse_buffer(std::string& buffer, const std::string& file_name);

}  // namespace idelcalc::liberty::detail
}

%code provides {
int liberty_lex(LIBERTY_STYPE* value, LIBERTY_LTYPE* location, yyscan_t scanner);
}

%code {
using idelcalc::liberty::Value;
using idelcalc::liberty::detail::ParseState;

static void liberty_error(LIBERTY_LTYPE* location, yyscan_t scanner, ParseState& state,
                          const char* message) {
  state.fail(location->first_line, std::string("groups nested too deep, ") + message);
}
}

%token WORD "word"
%token STRING "string"

%%

file
  : semicolons group semicolons
  ;

semicolons
  : %empty
  | semicolons ';'
  ;

group
  : head '{' { state.open_group(); } statements '}' { state.close_group(@5.first_line); }
  ;

head
  : WORD '(' { state.begin_head($1, @1.first_line); } arguments ')'
  ;

arguments
  : %empty
  | argument_list
  ;

argument_list
  : argument
  | argument_list ',' argument
  ;

argument
  : STRING { state.arguments.push_back(Value{std::string($1.text, $1.length), true}); }
  | words
  ;

words
  : WORD {
      state.arguments.push_back(Value{std::string($1.text, $1.length), false});
    }
  | words WORD { state.add_word($2); }
  ;

statements
  : %empty
  | statements statement
  ;

statement
  : group
  | head { state.add_complex(); }
  | WORD ':' value ';' { state.add_simple($1, @1.first_line); }
  | WORD ':' ';' {
      state.fail(@1.first_line, "missing value for attribute " + std::string($1.text, $1.length));
      YYABORT;
    }
  | ';'
  ;

value
  : STRING { state.value.text.assign($1.text, $1.length); state.value.quoted = true; }
  | pieces
  ;

pieces
  : WORD { state.value.text.assign($1.text, $1.length); state.value.quoted = false; }
  | pieces WORD {
      if ($2.spaced)
        state.value.text += ' ';
      state.value.text.append($2.text, $2.length);
    }
  ;

%%

namespace idelcalc::liberty::detail {

void ParseState::fail(int at_line, std::string message) {
  error_line = at_line;
  error_message = std::move(message);
}

void ParseState::begin_head(const Token& type, int at_line) {
  head_type.assign(type.text, type.length);
  head_line = at_line;
  arguments.clear();
}

void ParseState::add_word(const Token& word) {
  std::string& text = arguments.back().text;
  if (word.spaced)
    text += ' ';
  text.append(word.text, word.length);
}

void ParseState::open_group() {
  Group* group = &root;
  if (!open.empty())
    group = &open.back()->groups.emplace_back();
  group->type = head_type;
  group->names.reserve(arguments.size());
  for (Value& argument : arguments)
    group->names.push_back(std::move(argument.text));
  group->where = at(head_line);
  open.push_back(group);
}

void ParseState::close_group(int at_line) {
  open.pop_back();
  if (open.empty())
    root_closed_line = at_line;
}

void ParseState::add_complex() {
  Attribute& attribute = open.back()->attributes.emplace_back();
  attribute.name = head_type;
  attribute.complex = true;
  attribute.values = std::move(arguments);
  attribute.where = at(head_line);
  arguments.clear();
}

void ParseState::add_simple(const Token& name, int at_line) {
  Attribute& attribute = open.back()->attributes.emplace_back();
  attribute.name.assign(name.text, name.length);
  attribute.values.push_back(std::move(value));
  attribute.where = at(at_line);
}

namespace {

std::string describe(yysymbol_kind_t kind, const Token& token) {
  if (kind == YYSYMBOL_WORD)
    return "word '" + std::string(token.text, token.length) + "'";
  if (kind == YYSYMBOL_STRING)
    return "string \"" + std::string(token.text, token.length) + "\"";
  if (kind == YYSYMBOL_YYEOF)
    return "end of file";
  return yysymbol_name(kind);
}

}  // namespace

}  // namespace idelcalc::liberty::detail

static int yyreport_syntax_error(const yypcontext_t* context, yyscan_t scanner,
                                 idelcalc::liberty::detail::ParseState& state) {
  using idelcalc::liberty::detail::describe;
  yysymbol_kind_t kind = yypcontext_token(context);
  int line = yypcontext_location(context)->first_line;
  std::string found = describe(kind, state.last);

  // the innermost open group is named, as its missing brace is the likely fault
  if (kind == YYSYMBOL_YYEOF && !state.open.empty()) {
    const idelcalc::liberty::Group* group = state.open.back();
    state.fail(line, "unexpected end of file, group " + group->type + " (" + group->name() +
                         ") opened at line " + std::to_string(group->where.line) + " is not closed");
    return 0;
  }
  if (kind == YYSYMBOL_YYEOF && state.root_closed_line == 0) {
    state.fail(line, "unexpected end of file, no library group");
    return 0;
  }
  if (state.root_closed_line > 0) {
    state.fail(line, "unexpected " + found + " after group " + state.root.type + " (" +
                         state.root.name() + ") closed at line " +
                         std::to_string(state.root_closed_line));
    return 0;
  }

  yysymbol_kind_t expected[4];
  int count = yypcontext_expected_tokens(context, expected, 4);
  std::string message = "unexpected " + found;
  for (int i = 0; i < count; ++i)
    message += std::string(i == 0 ? ", expecting " : " or ") + yysymbol_name(expected[i]);
  state.fail(line, message);
  return 0;
}
