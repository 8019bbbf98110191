#include "liberty/parser.hpp"

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <iterator>
#include <utility>
#include <vector>

namespace fl::liberty {

namespace {

constexpr int max_depth = 64;

enum class Kind { word, string, open, close, brace_open, brace_close, colon, semicolon, comma, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 1;
  int end_line = 1;
};

bool is_blank(char c)
{
  return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

bool is_separator(char c)
{
  switch (c) {
  case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
    return true;
  default:
    return is_blank(c) || c == '\n';
  }
}

class Lexer {
public:
  Lexer(std::string_view text, const std::string& file) : text_(text), file_(file) {}

  Token next()
  {
    skip_blanks();

    Token token;
    token.line = line_;
    if (position_ >= text_.size()) {
      token.end_line = line_;
      return token;
    }

    char c = text_[position_];
    switch (c) {
    case '(': token.kind = Kind::open; break;
    case ')': token.kind = Kind::close; break;
    case '{': token.kind = Kind::brace_open; break;
    case '}': token.kind = Kind::brace_close; break;
    case ':': token.kind = Kind::colon; break;
    case ';': token.kind = Kind::semicolon; break;
    case ',': token.kind = Kind::comma; break;
    case '"':
      read_string(token);
      token.end_line = line_;
      return token;
    default:
      read_word(token);
      token.end_line = line_;
      return token;
    }
    token.text.assign(1, c);
    ++position_;
    token.end_line = line_;
    return token;
  }

private:
  // A backslash, optional blanks and a newline join two lines. Returns the position after
  // the newline, or npos when the backslash at `at` is not a continuation.
  std::size_t continuation(std::size_t at) const
  {
    std::size_t i = at + 1;
    while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r'))
      ++i;
    if (i < text_.size() && text_[i] == '\n')
      return i + 1;
    return std::string_view::npos;
  }

  void skip_blanks()
  {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
        ++position_;
      } else if (is_blank(c)) {
        ++position_;
      } else if (c == '\\' && continuation(position_) != std::string_view::npos) {
        position_ = continuation(position_);
        ++line_;
      } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
        skip_block_comment();
      } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
        std::size_t newline = text_.find('\n', position_);
        position_ = newline == std::string_view::npos ? text_.size() : newline;
      } else {
        return;
      }
    }
  }

  void skip_block_comment()
  {
    int start_line = line_;
    std::size_t close = text_.find("*/", position_ + 2);
    if (close == std::string_view::npos)
      throw Error(file_, start_line, "unterminated comment");
    for (std::size_t i = position_; i < close; ++i)
      if (text_[i] == '\n')
        ++line_;
    position_ = close + 2;
  }

  // Backslash escapes are kept as written. A raw newline ends the string with an error,
  // as in OpenSTA, so a lost quote is reported on its own line.
  void read_string(Token& token)
  {
    token.kind = Kind::string;
    int start_line = line_;
    ++position_;
    while (true) {
      std::size_t run = position_;
      while (run < text_.size() && text_[run] != '"' && text_[run] != '\\' && text_[run] != '\n')
        ++run;
      token.text.append(text_.data() + position_, run - position_);
      position_ = run;

      if (position_ >= text_.size() || text_[position_] == '\n')
        throw Error(file_, start_line, "unterminated string");
      if (text_[position_] == '"') {
        ++position_;
        return;
      }

      std::size_t after = continuation(position_);
      if (after != std::string_view::npos) {
        position_ = after;
        ++line_;
        continue;
      }
      if (position_ + 1 >= text_.size())
        throw Error(file_, start_line, "unterminated string");
      token.text.append(text_.data() + position_, 2);
      position_ += 2;
    }
  }

  // Square brackets may hold a colon, as in a bus range A[3:0].
  void read_word(Token& token)
  {
    token.kind = Kind::word;
    std::size_t start = position_;
    int brackets = 0;
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == ':' && brackets > 0) {
        ++position_;
        continue;
      }
      if (is_separator(c))
        break;
      if (c == '/' && position_ + 1 < text_.size() && (text_[position_ + 1] == '*' || text_[position_ + 1] == '/'))
        break;
      if (c == '\\' && continuation(position_) != std::string_view::npos)
        break;
      if (c == '[')
        ++brackets;
      else if (c == ']' && brackets > 0)
        --brackets;
      ++position_;
    }
    token.text.assign(text_.data() + start, position_ - start);
  }

  std::string_view text_;
  const std::string& file_;
  std::size_t position_ = 0;
  int line_ = 1;
};

std::string describe(const Token& token)
{
  switch (token.kind) {
  case Kind::word: return "'" + token.text + "'";
  case Kind::string: return "string \"" + token.text + "\"";
  case Kind::end: return "end of file";
  default: return "'" + token.text + "'";
  }
}

class Parser {
public:
  Parser(std::string_view text, std::string file) : file_(std::move(file)), lexer_(text, file_) {}

  Group parse()
  {
    advance();
    if (token_.kind == Kind::end)
      throw Error(file_, 1, "empty file, expected one top group such as library (NAME) { ... }");

    Group holder;
    holder.file = file_;
    parse_statement(holder, 0);
    if (auto* attribute = std::get_if<Attribute>(&holder.children.front()))
      throw Error(file_, attribute->line, "expected a top group, found attribute " + attribute->name);

    Group root = std::move(std::get<Group>(holder.children.front()));
    if (token_.kind == Kind::brace_close)
      throw Error(file_, token_.line, "unexpected '}' after the end of " + root.label());
    if (token_.kind != Kind::end)
      throw Error(file_, token_.line,
                  "unexpected " + describe(token_) + " after the end of " + root.label() + ", a file holds one top group");
    return root;
  }

private:
  void advance() { token_ = lexer_.next(); }

  void parse_statement(Group& parent, int depth)
  {
    if (token_.kind == Kind::brace_close)
      throw Error(file_, token_.line, "unexpected '}'");
    if (token_.kind != Kind::word)
      throw Error(file_, token_.line, "unexpected " + describe(token_) + " where an attribute or group should start");

    std::string name = std::move(token_.text);
    int line = token_.line;
    advance();

    if (token_.kind == Kind::colon) {
      int colon_line = token_.line;
      advance();
      if (token_.kind != Kind::word && token_.kind != Kind::string)
        throw Error(file_, colon_line, "missing value after '" + name + " :'");
      Attribute attribute{name, {Value{std::move(token_.text), token_.kind == Kind::string}}, false, line};
      int value_line = token_.end_line;
      advance();
      if (token_.kind != Kind::semicolon)
        throw Error(file_, value_line, "missing ';' after attribute " + name);
      advance();
      parent.children.emplace_back(std::move(attribute));
      return;
    }

    if (token_.kind == Kind::open) {
      std::vector<Value> arguments = parse_arguments(name);
      int close_line = token_.end_line;
      advance();

      if (token_.kind == Kind::brace_open) {
        if (depth >= max_depth)
          throw Error(file_, line, "groups nested deeper than " + std::to_string(max_depth) + " levels");
        advance();
        parent.children.emplace_back(Group{});
        Group& group = std::get<Group>(parent.children.back());
        group.type = std::move(name);
        group.names.reserve(arguments.size());
        for (auto& argument : arguments)
          group.names.push_back(std::move(argument.text));
        group.file = file_;
        group.line = line;
        parse_body(group, depth + 1);
        while (token_.kind == Kind::semicolon)
          advance();
        return;
      }

      if (token_.kind != Kind::semicolon)
        throw Error(file_, close_line, "missing ';' after complex attribute " + name);
      advance();
      parent.children.emplace_back(Attribute{std::move(name), std::move(arguments), true, line});
      return;
    }

    if (token_.kind == Kind::end)
      throw Error(file_, line, "end of file after '" + name + "'");
    throw Error(file_, line, "expected ':' or '(' after '" + name + "', found " + describe(token_));
  }

  // Arguments may be separated by commas or by blanks alone, as OpenSTA reads them.
  std::vector<Value> parse_arguments(const std::string& name)
  {
    int open_line = token_.line;
    advance();

    std::vector<Value> arguments;
    bool after_comma = false;
    while (true) {
      switch (token_.kind) {
      case Kind::word:
      case Kind::string:
        arguments.push_back(Value{std::move(token_.text), token_.kind == Kind::string});
        after_comma = false;
        break;
      case Kind::comma:
        if (arguments.empty() || after_comma)
          throw Error(file_, token_.line, "empty argument in " + name + " (...)");
        after_comma = true;
        break;
      case Kind::close:
        if (after_comma)
          throw Error(file_, token_.line, "empty argument in " + name + " (...)");
        return arguments;
      case Kind::end:
        throw Error(file_, open_line, "end of file inside the argument list of " + name);
      default:
        throw Error(file_, token_.line, "unexpected " + describe(token_) + " in the argument list of " + name);
      }
      advance();
    }
  }

  void parse_body(Group& group, int depth)
  {
    while (true) {
      if (token_.kind == Kind::brace_close) {
        advance();
        return;
      }
      if (token_.kind == Kind::end)
        throw Error(file_, group.line,
                    "group " + group.label() + " is not closed before the end of the file at line " + std::to_string(token_.line));
      parse_statement(group, depth);
    }
  }

  std::string file_;
  Lexer lexer_;
  Token token_;
};

}  // namespace

Group parse_string(std::string_view text, std::string file_name)
{
  return Parser(text, std::move(file_name)).parse();
}

namespace {

std::string read_file(const std::filesystem::path& path)
{
  std::error_code status;
  if (!std::filesystem::is_regular_file(path, status))
    throw Error(path.string(), 0, "cannot read Liberty file: no such regular file");

  std::ifstream stream(path, std::ios::binary);
  if (!stream)
    throw Error(path.string(), 0, std::string("cannot open Liberty file: ") + std::strerror(errno));
  std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
  if (stream.bad())
    throw Error(path.string(), 0, "cannot read Liberty file");
  return text;
}

}  // namespace

Group parse_file(const std::filesystem::path& path)
{
  return parse_string(read_file(path), path.string());
}

Group parse_file(const std::filesystem::path& path, std::string& header_comment_text)
{
  std::string text = read_file(path);
  Group root = parse_string(text, path.string());
  header_comment_text = header_comment(text);
  return root;
}

std::string header_comment(std::string_view text)
{
  std::size_t open = 0;
  while (open < text.size() && (is_blank(text[open]) || text[open] == '\n'))
    ++open;
  if (text.substr(open, 2) != "/*")
    return {};
  std::size_t close = text.find("*/", open + 2);
  if (close == std::string_view::npos)
    return {};

  std::vector<std::string_view> lines;
  std::string_view body = text.substr(open + 2, close - open - 2);
  while (true) {
    std::size_t end = body.find('\n');
    std::string_view line = body.substr(0, end);
    while (!line.empty() && is_blank(line.back()))
      line.remove_suffix(1);
    lines.push_back(line);
    if (end == std::string_view::npos)
      break;
    body.remove_prefix(end + 1);
  }

  // text on the line of the opening delimiter stands apart from the indent of the others
  while (!lines.front().empty() && is_blank(lines.front().front()))
    lines.front().remove_prefix(1);
  std::size_t first = lines.front().empty() ? 1 : 0;
  std::size_t indent = std::string_view::npos;
  for (std::size_t i = 1; i < lines.size(); ++i) {
    if (lines[i].empty())
      continue;
    std::size_t blanks = 0;
    while (blanks < lines[i].size() && is_blank(lines[i][blanks]))
      ++blanks;
    indent = std::min(indent, blanks);
  }

  std::size_t last = lines.size();
  while (last > first && lines[last - 1].empty())
    --last;
  while (first < last && lines[first].empty())
    ++first;

  std::string comment;
  for (std::size_t i = first; i < last; ++i) {
    if (i > first)
      comment += '\n';
    std::string_view line = lines[i];
    if (i > 0 && !line.empty())
      line.remove_prefix(indent);
    comment += line;
  }
  return comment;
}

}  // namespace fl::liberty
